import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'tools'))
import pattern  # noqa: E402

ROW = 0         # the row of the 0 read, blown on SLG


def is_mos(element):
    return element.model is not None and 'mos' in element.model.lower()


def channel(element):
    """Nets that carry current through the element, or None for a capacitor."""
    if is_mos(element):
        return [element.nets[0], element.nets[2]]
    if element.name[0].lower() == 'r':
        return list(element.nets)
    return None


def reach(elements, start, stop, gates=False, leave=()):
    """Elements reached from the start nets through channels (and gates, if asked), never
    passing a stop net."""
    stop = {net.lower() for net in stop}
    seen = {net.lower() for net in start}
    frontier, chosen = set(seen), []
    while frontier:
        found = set()
        for element in elements:
            if element in chosen or element in leave:
                continue
            nets = channel(element)
            if nets is None:
                continue
            touched = list(element.nets) if gates and is_mos(element) else nets
            if not any(pattern.base(net) in frontier for net in touched):
                continue
            chosen.append(element)
            for net in (element.nets[:3] if gates and is_mos(element) else nets):
                name = pattern.base(net)
                if name not in stop and name not in seen:
                    seen.add(name)
                    found.add(name)
        frontier = found
    return chosen


def emit(elements, nets, prefix):
    """SPICE lines of the elements. nets maps a net (lower case) to a deck net, every other
    net takes the prefix, and so do the element names."""
    lines = []
    for element in elements:
        mapped = [nets.get(pattern.base(net), prefix + net) for net in element.nets]
        lines.append(element.line(name=element.name[0] + prefix + element.name[1:], nets=mapped))
    return lines


class ReadPath:
    """The column of the margin pattern and the column driver, flat, as element lists."""

    def __init__(self, netlist, fuses, ohms='{rfuse}'):
        column = pattern.Column(netlist)
        states = [fuses[row][0] for row in range(pattern.ROWS)]
        if pattern.BLOWN[states[ROW]] != 'G':
            raise pattern.PatternError('row %d of column 0 must be blown on SLG' % ROW)
        header, body = pattern.subcircuits(column.array_column(states, 'cut', ohms))['cut']
        self.column = [pattern.Element(line) for line in body]
        self.column_ports = column.ports
        self.node = pattern.base(column.nodes[ROW])
        subckts = pattern.subcircuits(netlist)
        if 'otp_coldrv' not in subckts:
            raise pattern.PatternError('the netlist has no subcircuit otp_coldrv')
        self.driver_ports = pattern.header_ports(subckts['otp_coldrv'][0])
        self.driver = pattern.flat_devices(subckts, 'otp_coldrv', list(self.driver_ports), '',
                                           pattern.globals_of(netlist))
        self.access = self._one(lambda e: e.model and e.model.lower() == pattern.ACCESS
                                and pattern.base(e.nets[1]) == 'wl%d' % ROW, 'access device of row %d' % ROW)
        self.iso = self._one(lambda e: is_mos(e) and pattern.base(e.nets[1]) == 'iso', 'isolation device')
        self.fuse = self._one(lambda e: e.name.upper() == 'RFUSE%dG' % ROW, 'blown fuse of row %d' % ROW)
        ports = {port.lower() for port in self.column_ports}
        self.column_stops = ports | {'dline'}
        self.driver_stops = {port.lower() for port in self.driver_ports}

    def _one(self, test, what):
        found = [element for element in self.column if test(element)]
        if len(found) != 1:
            raise pattern.PatternError('the column holds %d of the %s' % (len(found), what))
        return found[0]

    # CUTS
    def pulldown(self):
        """The column driver's devices on SLG."""
        return reach(self.driver, ['slg'], self.driver_stops - {'slg'})

    def bl_driver(self):
        """The column driver's devices on BL."""
        return reach(self.driver, ['bl'], self.driver_stops - {'bl'})

    def load(self):
        """DLINE precharge and load."""
        return reach(self.column, ['dline'], self.column_stops - {'dline'}, leave=[self.iso])

    def leak(self):
        """Everything on BL but the isolation device and the cell being read."""
        return reach(self.column, ['bl'], self.column_stops - {'bl'}, leave=[self.iso, self.access])

    def sense(self):
        """Sense amplifier and output latch, from DOUT back to DLINE."""
        return reach(self.column, ['dout'], self.column_stops - {'dout'}, gates=True)

    def externals(self, elements, ports):
        """Port nets that the elements touch, lower case."""
        lower = {port.lower() for port in ports}
        return sorted({pattern.base(net) for element in elements for net in element.nets} & lower)
