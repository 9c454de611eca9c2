#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVERS = ['otp_colctl', 'otp_coldrv', 'otp_wldrv', 'otp_vppsw', 'otp_inhibit']
PERIOD = 5e-9           # 200 MHz read clock
CLOCK_TO_Q = 0.3e-9     # control edges follow the clock edge by a flip-flop delay
EDGE = 100e-12
SOURCE_OHMS = 500
ZERO_ROW, ONE_ROW = 0, 1    # both read at A0=1
COARSE, FINE = 0.04, 0.002      # trip sweep steps in volts

# COLUMN DRIVER
# Nets of the column driver by port name. A port that is not listed here fails the bench,
# so a change of its ports shows up here first.
COLCTL = {'RD': 'RD', 'A0': 'A0', 'LVI': 'LVI', 'SLHI': 'SLHI', 'SLLO': 'SLLO', 'BLFLT': 'BLFLT',
          'SINK': 'SINK', 'BLPRE': 'BLPRE', 'RDM_H': 'RDM_H', 'SLHIB_H': 'SLHIB_H', 'VISEL_H': 'VISEL_H',
          'LVI_H': 'LVI_H', 'BLVI_H': 'BLVI_H', 'RDAB_H': 'RDAB_H', 'RDBB_H': 'RDBB_H', 'BLPREB_H': 'BLPREB',
          'PDG': 'PDG', 'PDB': 'PDB', 'PDA': 'PDA', 'PDSEL': 'PDSEL', 'SINKEN': 'SINKEN', 'BLHOLD': 'BLHOLD',
          'RDM_D': 'RDM_D', 'VDD': 'VDD', 'VPP': 'VPP', 'VPPE': 'VPPE', 'VSS': '0'}
COLDRV = {'D0': 'D0', 'D1': 'D1', 'SLHIB_H': 'SLHIB_H', 'VISEL_H': 'VISEL_H', 'LVI_H': 'LVI_H',
          'BLVI_H': 'BLVI_H', 'RDAB_H': 'RDAB_H', 'RDBB_H': 'RDBB_H', 'PDG': 'PDG', 'PDB': 'PDB', 'PDA': 'PDA',
          'PDSEL': 'PDSEL', 'SINKEN': 'SINKEN', 'BLHOLD': 'BLHOLD', 'SLG': 'SLG', 'SLB': 'SLB', 'SLA': 'SLA',
          'BL': 'BL', 'VDD': 'VDD', 'VPP': 'VPP', 'VI': 'VI', 'VSS': '0'}
WLDRV = {'WLEN': 'WLEN{row}', 'RDM_H': 'RDM_D', 'WL': 'WL{row}', 'VDD': 'VDD', 'VPP': 'VPP', 'VSS': '0'}
VPPSW = {'PGMEN': 'PGMEN', 'RSTB': 'RSTB', 'VPP': 'VPP', 'VPP_LO': 'VPP_LO', 'VPP_HI': 'VPP_HI',
         'RDM_H': 'RDM_H', 'VDD': 'VDD', 'VPPE': 'VPPE', 'VSS': '0'}
INHIBIT = {'INHEN': 'INHEN', 'VI': 'VI', 'VDD': 'VDD', 'VPPE': 'VPPE', 'VSS': '0'}


class MarginError(Exception):
    pass


# CONTROL WAVEFORMS
# Read of ZERO_ROW from edge 0 and of ONE_ROW from edge 6, back to back, as the sequencer
# drives them. Levels are 1 for VDD, 0 for VSS. The run ends after the second latch.
def controls():
    first, second = 0, 6
    waves = {
        'RD': [(first, 1)],
        'ISO': [(first, 1)],
        'BLPRE': [(first, 1), (first + 1, 0), (second, 1), (second + 1, 0)],
        'DLPREB': [(first + 1, 1), (second, 0), (second + 1, 1)],
        'LOADB': [(first + 1, 0), (first + 6, 1), (second + 1, 0)],
        'SAENB': [(first + 4, 0), (first + 5, 1), (second + 4, 0), (second + 5, 1)],
        'WLEN%d' % ZERO_ROW: [(first + 1, 1), (first + 5, 0)],
        'WLEN%d' % ONE_ROW: [(second + 1, 1), (second + 5, 0)],
    }
    start = {'LOADB': 1, 'SAENB': 1, 'RSTB': 1, 'A0': 1}
    constant = ['A0', 'LVI', 'SLHI', 'SLLO', 'SINK', 'BLFLT', 'D0', 'D1', 'PGMEN', 'RSTB', 'INHEN']
    constant += ['WLEN%d' % row for row in range(pattern.ROWS) if row not in (ZERO_ROW, ONE_ROW)]
    sense = (first + 4, second + 4)
    return waves, constant, start, sense, (second + 6) * PERIOD + 2 * CLOCK_TO_Q


# DC values hold the sense amplifier enabled with DLINE free, for the trip-point sweep
DC_LEVELS = {'RD': 0, 'ISO': 0, 'BLPRE': 0, 'DLPREB': 1, 'LOADB': 1, 'SAENB': 0,
             'WLEN%d' % ZERO_ROW: 0, 'WLEN%d' % ONE_ROW: 0}


def source(name, steps, initial):
    """A control from a 500 Ohm source with 100 ps edges."""
    def level(high):
        return '{vdd}' if high else '0'

    points, now = ['0 %s' % level(initial)], initial
    for edge, new in steps:
        time = edge * PERIOD + CLOCK_TO_Q
        points += ['%.6g %s' % (time, level(now)), '%.6g %s' % (time + EDGE, level(new))]
        now = new
    wave = ' pwl(%s)' % ' '.join(points) if steps else ''
    lower = name.lower()
    return 'v%s s_%s 0 dc %s%s\nr%s s_%s %s %d' % (lower, lower, level(initial), wave, lower, lower, name,
                                                  SOURCE_OHMS)


def ports_of(text, cell):
    for line in pattern.cards(text):
        words = line.split()
        if words[0].lower() == '.subckt' and words[1].lower() == cell:
            return pattern.header_ports(line)
    raise MarginError('the driver netlist has no subcircuit %s' % cell)


def instance(name, cell, ports, nets, **values):
    """An instance by port name. Every port must have a net, and every net a port."""
    upper = [port.upper() for port in ports]
    missing = [port for port in upper if port not in nets]
    unused = [port for port in nets if port not in upper]
    if missing or unused:
        raise MarginError('%s: ports %s have no net in the margin bench, and %s are no ports'
                          % (cell, ', '.join(missing) or 'none', ', '.join(unused) or 'none'))
    return '%s %s %s' % (name, ' '.join(nets[port].format(**values) for port in upper), cell)


def deck(header, netlist, drivers, array, ports, vdd, probes=(), after_read=()):
    """The margin deck. drivers are the paths of the driver netlists, ports their port lists.
    probes are more vectors to save, and after_read control lines that run after the read."""
    waves, constant, start, sense, stop = controls()
    lines = ['hulotp column margin, one 0 and one 1 read at 200 MHz',
             '.include %s' % header, '.include %s' % netlist]
    lines += ['.include %s' % path for path in drivers] + ['.include %s' % array, '']

    lines += ['* SUPPLIES', 'vdd VDD 0 {vdd}', 'vppe VPPE 0 {vppe}',
              instance('xvppsw', 'otp_vppsw', ports['otp_vppsw'], VPPSW),
              instance('xinhibit', 'otp_inhibit', ports['otp_inhibit'], INHIBIT),
              '* Status inputs of the sequencer', 'cvpplo VPP_LO 0 3f', 'cvpphi VPP_HI 0 3f', '']

    lines += ['* CONTROLS']
    lines += [source(name, steps, start.get(name, 0)) for name, steps in waves.items()]
    lines += [source(name, [], start.get(name, 0)) for name in constant]

    lines += ['', '* WORD LINES']
    for row in range(pattern.ROWS):
        lines.append(instance('xwl%d' % row, 'otp_wldrv', ports['otp_wldrv'], WLDRV, row=row))
        lines.append('cwwl%d WL%d 0 14f' % (row, row))

    wls = ' '.join('WL%d' % r for r in range(pattern.ROWS))
    lines += ['', '* COLUMN AND ITS DRIVER',
              instance('xcolctl', 'otp_colctl', ports['otp_colctl'], COLCTL),
              instance('xcd', 'otp_coldrv', ports['otp_coldrv'], COLDRV),
              'xcol %s BL SLG SLB SLA BLPREB ISO DLPREB LOADB SAENB DOUT VDD VPP 0 hulotp_col0' % wls,
              'cdout DOUT 0 10f', '',
              '* Trip-point probe, open in the reads and closed by alter for the sweep',
              'rforce xcol.dline force 1e12', 'vforce force 0 dc 0', '',
              '* Gear, KLU and a shunt on every node, as in the whole-macro benches. The shunt',
              '* removes the singular matrices that KLU meets at nodes of the VPP switch that float.',
              '.option method=gear klu abstol=1e-10 rshunt=1e12 itl1=1000 itl4=40',
              '.control',
              'save %s' % ' '.join(['v(xcol.dline)', 'v(saenb)', 'v(dout)'] + list(probes)),
              'tran 0.5n %.6g' % stop]
    lines += list(after_read)
    half = '%.6g' % (vdd / 2)
    lines += ['meas tran vline%d find v(xcol.dline) when v(saenb)=%s fall=%d' % (i, half, i + 1)
              for i in range(len(sense))]
    lines += ['meas tran dout%d find v(dout) at=%.6g' % (i, (edge + 1.5) * PERIOD) for i, edge in enumerate(sense)]
    lines += ['echo "%s = $&%s"' % (name, name) for name in ('vline0', 'vline1', 'dout0', 'dout1')]

    # TRIP POINT
    # A coarse sweep finds the trip, a fine one around it gives its value.
    lines += ['alter v%s dc = %s' % (name.lower(), '%.6g' % vdd if level else '0')
              for name, level in DC_LEVELS.items() if level != start.get(name, 0)]
    lines += ['alter rforce = 1',
              'dc vforce 0 %.6g %g' % (vdd, COARSE),
              'meas dc coarse when v(dout)=%s rise=1' % half,
              'set coarse_at = "$&coarse"',
              'let low = coarse - %g' % COARSE,
              'let high = coarse + %g' % COARSE,
              'dc vforce $&low $&high %g' % FINE,
              'meas dc trip when v(dout)=%s rise=1' % half,
              'echo "coarse = $coarse_at"',
              'echo "trip = $&trip"',
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def figures(log, vdd):
    values = {}
    for line in log.splitlines():
        match = re.match(r'^(vline0|vline1|trip|coarse|dout0|dout1) = (\S+)$', line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RuntimeError('ngspice printed %s for %s' % (match.group(2), match.group(1)))
            values[match.group(1)] = value
    missing = {'vline0', 'vline1', 'trip', 'dout0', 'dout1'} - set(values)
    if missing:
        raise RuntimeError('ngspice printed no %s' % ', '.join(sorted(missing)))
    if 'coarse' in values and abs(values['trip'] - values['coarse']) > COARSE:
        raise RuntimeError('the fine sweep found the trip at %.4g V, away from the coarse %.4g V'
                           % (values['trip'], values['coarse']))
    zero = values['trip'] - values['vline0']
    one = values['vline1'] - values['trip']
    wrong = int(values['dout0'] > vdd / 2) + int(values['dout1'] < vdd / 2)
    return {'dline_margin_mv': 1000 * min(zero, one), 'margin0_mv': 1000 * zero,
            'margin1_mv': 1000 * one, 'trip_mv': 1000 * values['trip'],
            'dline0_mv': 1000 * values['vline0'], 'dline1_mv': 1000 * values['vline1'],
            'read_errors': wrong}


def drivers():
    """Paths and port lists of the schematic drivers."""
    paths, ports = [], {}
    for cell in DRIVERS:
        path = os.path.join(ROOT, 'build', 'xschem', cell + '.spice')
        with open(path) as handle:
            ports[cell] = ports_of(handle.read(), cell)
        paths.append(path)
    return paths, ports


def main(argv=None):
    parser = argparse.ArgumentParser(description='DLINE margin of one column')
    parser.add_argument('--pattern', required=True, help='fuse pattern, column 0 is simulated')
    args = parser.parse_args(argv)
    try:
        workdir = os.environ['SIGNOFF_DIR']
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
        vdd = float(os.environ['SIGNOFF_VDD'])
    except KeyError as error:
        print('margin: %s is not set' % error, file=sys.stderr)
        return 1
    try:
        fuses = pattern.read_pattern(args.pattern)
        if fuses[ZERO_ROW][0][0] == '1' or fuses[ONE_ROW][0][0] == '0':
            raise pattern.PatternError('column 0 must read 0 in row %d and 1 in row %d at A0=1'
                                       % (ZERO_ROW, ONE_ROW))
        with open(netlist) as handle:
            array = pattern.generate(handle.read(), fuses, 'hulotp', '10k')
        paths, ports = drivers()
        array_path = os.path.join(workdir, 'margin_array.spice')
        with open(array_path, 'w') as handle:
            handle.write(array)
        text = deck(header, netlist, paths, array_path, ports, vdd)
    except (OSError, pattern.PatternError, MarginError) as error:
        print('margin: %s' % error, file=sys.stderr)
        return 1
    deck_path = os.path.join(workdir, 'margin.sp')
    with open(deck_path, 'w') as handle:
        handle.write(text)
    run = subprocess.run(['ngspice', '-b', deck_path], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, 'margin.log'), 'w') as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or 'error' in (run.stdout + run.stderr).lower():
        print('margin: ngspice failed, see margin.log', file=sys.stderr)
        return 1
    try:
        result = figures(run.stdout, vdd)
    except RuntimeError as error:
        print('margin: %s' % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print('%s = %.4g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main())
