#!/usr/bin/env python3
import argparse
import re
import sys

ROWS = 16
COLUMNS = 8

# data bits (A0=1, A0=0) to the blown fuse
BLOWN = {'00': 'G', '01': 'B', '10': 'A', '11': None}
FUSES = 'GBA'
ACCESS = 'sg13_hv_nmos'
FUSE_MODEL = 'sg13_lv_pmos'
GROUND = {'0', 'gnd'}

# Magic extracts no junction between a cell well and the substrate, so each cell node gets
# an estimate of it. The kit's well diode (ddnwpsub) at the drawn well of 1.12 um by 4.04 um
# gives 10.8 fF at 0 V, 7.1 fF at VI and 6.0 fF at VPPE. We take 7 fF as a capacitor, because
# the diode itself stopped the operating point at tt and VPPE 3.46 V with KLU.
WELL_FARADS = '7f'


class PatternError(Exception):
    pass


def read_pattern(path):
    """Fuse pattern as 16 rows of 8 two-bit codes, row 0 first."""
    rows = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split('#', 1)[0].strip()
            if not text:
                continue
            match = re.fullmatch(r'row\s+(\d+)\s*:\s*(.*)', text)
            if not match:
                raise PatternError('%s:%d: expected "row N: code x 8"' % (path, number))
            row = int(match.group(1))
            codes = match.group(2).split()
            if row >= ROWS or row in rows:
                raise PatternError('%s:%d: row %d out of range or repeated' % (path, number, row))
            if len(codes) != COLUMNS or any(code not in BLOWN for code in codes):
                raise PatternError('%s:%d: need %d codes of 00, 01, 10 or 11' % (path, number, COLUMNS))
            rows[row] = codes
    if sorted(rows) != list(range(ROWS)):
        raise PatternError('%s: rows %s missing' % (path, sorted(set(range(ROWS)) - set(rows))))
    return [rows[r] for r in range(ROWS)]


def word(pattern, address):
    """The 8-bit word that a read of this address returns, bit c from column c."""
    row, a0 = address >> 1, address & 1
    return sum(int(pattern[row][c][1 - a0]) << c for c in range(COLUMNS))


# NETLIST

def cards(text):
    """Cards with continuation lines joined and comments dropped, case kept."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(' $', 1)[0].split(';', 1)[0].rstrip()
        stripped = line.strip()
        # A continuation joins the last card, as ngspice reads it, even across comments.
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+'):
            if not lines:
                raise PatternError('continuation line with nothing to continue')
            lines[-1] += ' ' + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [re.sub(r'\s*=\s*', '=', line) for line in lines]


def subcircuits(text):
    """Subcircuit name (lower case) to (header line, body cards)."""
    found = {}
    name = None
    for line in cards(text):
        words = line.split()
        key = words[0].lower()
        if key == '.subckt':
            if name is not None:
                raise PatternError('nested .subckt %s inside %s' % (words[1], name))
            name, header, body = words[1].lower(), line, []
        elif key.startswith('.ends'):
            if name is None:
                raise PatternError('.ends without .subckt')
            found[name] = (header, body)
            name = None
        elif name is not None and not key.startswith('.'):
            body.append(line)
    if name is not None:
        raise PatternError('.subckt %s has no .ends' % name)
    return found


def globals_of(text):
    return {net.lower() for line in cards(text) if line.lower().startswith('.global')
            for net in line.split()[1:]} | GROUND


class Element:
    """One card: name, nets, model (None for R and C) and the words after them."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        kind = self.name[0].lower()
        plain = [w for w in words[1:] if '=' not in w]
        if kind == 'x':
            if len(plain) < 2:
                raise PatternError('instance %s has no subcircuit' % self.name)
            self.nets, self.model = plain[:-1], plain[-1]
        elif kind == 'm':
            if len(plain) < 5:
                raise PatternError('device %s has too few terminals' % self.name)
            self.nets, self.model = plain[:4], plain[4]
        elif kind in 'rc':
            if len(plain) < 2:
                raise PatternError('element %s has too few terminals' % self.name)
            self.nets, self.model = plain[:2], None
        else:
            raise PatternError('element %s of a kind that a column cannot hold' % self.name)
        self.rest = words[1 + len(self.nets) + (self.model is not None):]

    @property
    def kind(self):
        return (self.model or self.name[0]).lower()

    def line(self, name=None, nets=None):
        return ' '.join([name or self.name] + (nets or self.nets) + ([self.model] if self.model else []) + self.rest)


def header_ports(header):
    words = header.split()
    if 'params:' in (w.lower() for w in words):
        raise PatternError('subcircuit %s has parameters, which a column must not have' % words[1])
    if any('=' in w for w in words[2:]):
        raise PatternError('subcircuit %s has parameters, which a column must not have' % words[1])
    return words[2:]


def flat_devices(subckts, name, nets, prefix, globals_, trail=()):
    """Leaf elements of a subcircuit, with nets and names flattened as x1/n becomes x1_n."""
    header, body = subckts[name]
    ports = header_ports(header)
    if len(ports) != len(nets):
        raise PatternError('%s has %d ports, given %d nets' % (name, len(ports), len(nets)))
    mapping = {port.lower(): net for port, net in zip(ports, nets)}

    def net(local):
        if local.lower() in globals_:
            return local
        return mapping.get(local.lower(), prefix + local)

    out = []
    for line in body:
        element = Element(line)
        local = [net(n) for n in element.nets]
        if element.model and element.model.lower() in subckts:
            if name in trail:
                raise PatternError('subcircuit %s instantiates itself' % name)
            out += flat_devices(subckts, element.model.lower(), local, prefix + element.name + '_',
                                globals_, trail + (name,))
        else:
            element.nets = local
            if prefix:
                path = prefix + element.name
                element.name = path if path[0].lower() == element.name[0].lower() else element.name[0] + path
            out.append(element)
    return out


def base(net):
    """The net of a piece that a resistance extraction splits off (NET__piece)."""
    return net.lower().split('__', 1)[0]


class Column:
    """The column as one flat subcircuit, with its cells found by their nets."""

    def __init__(self, text, name='otp_column'):
        subckts = subcircuits(text)
        if name not in subckts:
            raise PatternError('the column netlist has no subcircuit %s' % name)
        self.header = subckts[name][0]
        self.ports = header_ports(self.header)
        self.devices = flat_devices(subckts, name, list(self.ports), '', globals_of(text))
        names = [d.name.lower() for d in self.devices]
        if len(set(names)) != len(names):
            raise PatternError('otp_column holds two elements of one name after flattening')
        if any(re.fullmatch(r'[xr]fuse\d+[gba]', n) for n in names):
            raise PatternError('otp_column already holds an element named like a fuse of the array')
        lower = {p.lower() for p in self.ports}
        needed = ['wl%d' % r for r in range(ROWS)] + ['bl', 'slg', 'slb', 'sla']
        missing = [p.upper() for p in needed if p not in lower]
        if missing:
            raise PatternError('otp_column has no port %s' % ', '.join(missing))
        self.nodes = self._nodes()
        self.fuses = self._fuses()

    def nets(self):
        """Every net of the flat column, pieces joined, lower case."""
        return {base(net) for device in self.devices for net in device.nets}

    def _nodes(self):
        """The cell node of each row: the terminal other than BL of the access device gated by WLr."""
        nodes = []
        for row in range(ROWS):
            gate = 'wl%d' % row
            found = set()
            for device in self.devices:
                if device.kind != ACCESS or base(device.nets[1]) != gate:
                    continue
                drain, source = device.nets[0], device.nets[2]
                if base(source) == 'bl' and base(drain) != 'bl':
                    found.add(drain)
                elif base(drain) == 'bl' and base(source) != 'bl':
                    found.add(source)
                else:
                    raise PatternError('the %s %s gated by WL%d does not join BL to a cell node'
                                       % (ACCESS, device.name, row))
            if not found:
                raise PatternError('no %s of otp_column has its gate on WL%d' % (ACCESS, row))
            if len({base(n) for n in found}) != 1:
                raise PatternError('the access devices of row %d reach %d cell nodes' % (row, len(found)))
            nodes.append(sorted(found)[0])
        if len({base(n) for n in nodes}) != ROWS:
            raise PatternError('two rows of otp_column share a cell node')
        return nodes

    def _fuses(self):
        """Index of the fuse device of each row and SL: an sg13_lv_pmos gated by the SL with source
        and drain on the row's node."""
        row_of = {base(node): row for row, node in enumerate(self.nodes)}
        found = {}
        for index, device in enumerate(self.devices):
            line = base(device.nets[1]) if device.kind == FUSE_MODEL else None
            if line not in ('slg', 'slb', 'sla'):
                continue
            row = row_of.get(base(device.nets[0]))
            if row is None or base(device.nets[2]) != base(device.nets[0]):
                continue
            found.setdefault((row, line[2].upper()), []).append(index)
        for row in range(ROWS):
            for fuse in FUSES:
                count = len(found.get((row, fuse), []))
                if count != 1:
                    raise PatternError('row %d of otp_column has %d fuses on SL%s, expected one'
                                       % (row, count, fuse))
        return {key: indices[0] for key, indices in found.items()}

    def substrate(self):
        """The column's VSS port, on which the access devices' bodies sit."""
        for port in self.ports:
            if port.lower() == 'vss':
                return port
        raise PatternError('otp_column has no port VSS')

    def array_column(self, states, name, ohms):
        """The column as subcircuit name, with the fuse of each blown state a resistor."""
        blown = {(row, BLOWN[code]) for row, code in enumerate(states) if BLOWN[code]}
        by_index = {index: key for key, index in self.fuses.items()}
        lines, replaced = [], 0
        for index, device in enumerate(self.devices):
            key = by_index.get(index)
            if key is None:
                lines.append(device.line())
            elif key in blown:
                lines.append('RFUSE%d%s %s %s %s' % (key[0], key[1], device.nets[1], device.nets[0], ohms))
                replaced += 1
            else:
                lines.append(device.line(name='XFUSE%d%s' % key))
        if replaced != len(blown):
            raise PatternError('%s: replaced %d fuses, the pattern blows %d' % (name, replaced, len(blown)))
        substrate = self.substrate()
        for row, node in enumerate(self.nodes):
            lines.append('CWELL%d %s %s %s' % (row, node, substrate, WELL_FARADS))
        return '\n'.join(['.subckt %s %s' % (name, ' '.join(self.ports))] + lines + ['.ends %s' % name])


def generate(netlist, pattern, prefix, ohms):
    """Array netlist of a pattern: one copy of the column for each column, named PREFIX_colC."""
    column = Column(netlist)
    parts = ['* Generated by tools/pattern.py, blown fuses as %s resistors. Do not edit.' % ohms]
    for c in range(COLUMNS):
        parts.append(column.array_column([pattern[r][c] for r in range(ROWS)], '%s_col%d' % (prefix, c), ohms))
    return '\n\n'.join(parts) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description='array netlist of a fuse pattern')
    parser.add_argument('--column', required=True, help='netlist holding otp_column')
    parser.add_argument('--pattern', required=True)
    parser.add_argument('--prefix', default='hulotp')
    parser.add_argument('--ohms', default='10k')
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.column) as handle:
            netlist = handle.read()
        text = generate(netlist, read_pattern(args.pattern), args.prefix, args.ohms)
    except (OSError, PatternError) as error:
        print('pattern: %s' % error, file=sys.stderr)
        return 1
    with open(args.out, 'w') as handle:
        handle.write(text)
    return 0


if __name__ == '__main__':
    sys.exit(main())
