#!/usr/bin/env python3
import argparse
import re
import sys

# Port order of otp_seq in hulotp.spice
PORTS = ['CLK', 'RSTB', 'READ', 'PGM', 'VPP_LO', 'VPP_HI', 'BUSY', 'RD', 'BLPRE', 'DLPREB', 'ISO', 'WLSEL',
         'ALLWL', 'LOADB', 'SAENB', 'PGMEN', 'INHEN', 'LVI', 'SLHI', 'SLLO', 'BLFLT', 'SINK', 'VDD', 'VSS']
TOP = 'otp_seq'
ROUTED = 'otp_seq_routed'

RTL_CELL = re.compile(r'^\s*(sg13g2_\w+)\s+(u_\w+)\s*\(')
VERILOG_CELL = re.compile(r'^\s*(sg13g2_\w+)\s+(\S+)\s*\(')
SIZE = re.compile(r'_\d+$')


class NetlistError(Exception):
    pass


def lines(text):
    """SPICE lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith('+'):
            if not joined:
                raise NetlistError('a continuation line starts the netlist')
            joined[-1] += ' ' + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def subcircuits(text):
    """Port lists of the subcircuits in a SPICE file, and which of them hold no device."""
    ports, empty, current = {}, set(), None
    for line in lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == '.subckt':
            current = words[1]
            ports[current] = [word for word in words[2:] if '=' not in word]
            empty.add(current)
        elif key == '.ends':
            current = None
        elif current and not key.startswith('*'):
            empty.discard(current)
    return ports, empty


def family(cell):
    return SIZE.sub('', cell)


def kept(rtl, verilog):
    """Hand-placed cells of the RTL that are missing from the final netlist or changed their function."""
    placed = {match.group(2): match.group(1) for match in map(RTL_CELL.match, rtl.splitlines()) if match}
    if not placed:
        raise NetlistError('the RTL has no hand-placed kit cell')
    final = {match.group(2): match.group(1) for match in map(VERILOG_CELL.match, verilog.splitlines()) if match}
    lost = []
    for name, cell in sorted(placed.items()):
        if name not in final:
            lost.append('%s (%s) is gone' % (name, cell))
        elif family(final[name]) != family(cell):
            lost.append('%s is %s, not a size of %s' % (name, final[name], cell))
    return lost


def components(text):
    """Instance names and masters of a DEF's COMPONENTS section."""
    match = re.search(r'^COMPONENTS \d+ ;(.*?)^END COMPONENTS', text, re.S | re.M)
    if not match:
        raise NetlistError('the DEF has no COMPONENTS section')
    found = re.findall(r'^\s*-\s+(\S+)\s+(\S+)', match.group(1), re.M)
    if not found:
        raise NetlistError('the DEF lists no component')
    return dict(found)


def spice_name(name):
    """A name that ngspice reads. Escaped bus brackets and the dollar signs of Yosys names go."""
    return re.sub(r'[^A-Za-z0-9_]', '_', name.replace('\\', ''))


def unique(name, seen):
    clean = spice_name(name)
    if seen.setdefault(clean, name) != name:
        raise NetlistError('%s and %s both become %s' % (seen[clean], name, clean))
    return clean


def wrap(cdl, kit, placed):
    """The routed block under its own name with a wrapper in the port order of hulotp.spice."""
    kit_ports, kit_empty = subcircuits(kit)
    body, ports, instances, nets, names = [], None, set(), {}, {}
    inside = False
    for line in lines(cdl):
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        key = words[0].lower()
        if key == '.subckt' and words[1] == TOP:
            ports = words[2:]
            inside = True
            body.append(' '.join(['.subckt', ROUTED] + ports))
        elif key == '.ends' and inside:
            body.append('.ends ' + ROUTED)
            inside = False
        elif inside and key.startswith('x'):
            master = words[-1]
            if master not in kit_ports:
                raise NetlistError('%s is %s, which the kit SPICE does not define' % (words[0], master))
            if len(words) - 2 != len(kit_ports[master]):
                raise NetlistError('%s has %d nodes, %s has %d ports'
                                   % (words[0], len(words) - 2, master, len(kit_ports[master])))
            instances.add(words[0][1:])
            body.append(' '.join([unique(words[0], names)] + [unique(word, nets) for word in words[1:-1]] + [master]))
        elif inside:
            raise NetlistError('unexpected line in %s: %s' % (TOP, line))
    if ports is None:
        raise NetlistError('the CDL has no subcircuit %s' % TOP)
    if inside:
        raise NetlistError('the CDL ends inside %s' % TOP)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError('the routed ports %s are not those of hulotp.spice' % ' '.join(sorted(ports)))

    # Cells placed but not written
    for name, master in sorted(placed.items()):
        if name in instances:
            continue
        if master not in kit_empty:
            raise NetlistError('%s (%s) is placed but not in the CDL, and its SPICE holds devices' % (name, master))

    wrapper = ['.subckt %s %s' % (TOP, ' '.join(PORTS)),
               'xrouted %s %s' % (' '.join(ports), ROUTED),
               '.ends ' + TOP]
    return body, wrapper


def main():
    parser = argparse.ArgumentParser(description='Sequencer netlist of the kit cells from the routed block.')
    parser.add_argument('--cdl', required=True)
    parser.add_argument('--def', dest='layout', required=True)
    parser.add_argument('--verilog', required=True, help="the flow's final Verilog netlist")
    parser.add_argument('--rtl', required=True)
    parser.add_argument('--cells', required=True, help="the kit's cell SPICE")
    parser.add_argument('-o', '--output', required=True)
    args = parser.parse_args()
    try:
        texts = {}
        for name in ('cdl', 'layout', 'verilog', 'rtl', 'cells'):
            with open(getattr(args, name)) as handle:
                texts[name] = handle.read()
        lost = kept(texts['rtl'], texts['verilog'])
        if lost:
            raise NetlistError('the flow restructured the output decode: ' + '; '.join(lost))
        body, wrapper = wrap(texts['cdl'], texts['cells'], components(texts['layout']))
    except (OSError, NetlistError) as error:
        print('seqnet: %s' % error, file=sys.stderr)
        return 1

    with open(args.output, 'w') as handle:
        handle.write('* Generated by tools/seqnet.py from the routed sequencer (write_cdl). The kit\'s fill\n'
                     '* cells are left out of the CDL, and their subcircuits hold no device.\n')
        handle.write('\n'.join(wrapper + [''] + body) + '\n')
    return 0


if __name__ == '__main__':
    sys.exit(main())
