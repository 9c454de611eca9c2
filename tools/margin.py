#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

PERIOD = 5e-9           # 200 MHz read clock
CLOCK_TO_Q = 0.3e-9     # control edges follow the clock edge by a flip-flop delay
EDGE = 100e-12
SOURCE_OHMS = 500
ZERO_ROW, ONE_ROW = 0, 1    # both read at A0=1

# CONTROL WAVEFORMS
# Read of ZERO_ROW from edge 0 and of ONE_ROW from edge 6, back to back, then idle at edge 12.
# Levels are 1 for VDD, 0 for VSS, as the sequencer drives them.
def controls():
    first, second, idle = 1, 7, 13
    waves = {
        'RDA': [(first, 1), (idle, 0)],
        'IDLB': [(first, 1), (idle, 0)],
        'ISO': [(first, 1), (idle, 0)],
        'BLPRE': [(first, 1), (first + 1, 0), (second, 1), (second + 1, 0)],
        'DLPREB': [(first + 1, 1), (second, 0), (second + 1, 1), (idle, 0)],
        'LOADB': [(first + 1, 0), (first + 5, 1), (second + 1, 0), (second + 5, 1)],
        'SAENB': [(first + 4, 0), (first + 5, 1), (second + 4, 0), (second + 5, 1)],
        'WLEN0': [(first + 1, 1), (first + 5, 0)],
        'WLEN1': [(second + 1, 1), (second + 5, 0)],
    }
    start = {'LOADB': 1, 'SAENB': 1}
    return waves, start, (first + 4, second + 4), (idle + 2) * PERIOD


# DC values hold the sense amplifier enabled with DLINE free, for the trip-point sweep
DC_LEVELS = {'RDA': 0, 'IDLB': 1, 'ISO': 0, 'BLPRE': 0, 'DLPREB': 1, 'LOADB': 1, 'SAENB': 0,
             'WLEN0': 0, 'WLEN1': 0}


def source(name, steps, initial):
    points = ['0 %s' % ('{vdd}' if initial else '0')]
    level = initial
    for edge, new in steps:
        time = edge * PERIOD + CLOCK_TO_Q
        points.append('%.6g %s' % (time, '{vdd}' if level else '0'))
        points.append('%.6g %s' % (time + EDGE, '{vdd}' if new else '0'))
        level = new
    dc = '{vdd}' if initial else '0'
    return ('v%s s_%s 0 dc %s pwl(%s)\nr%s s_%s %s %d' % (
        name.lower(), name.lower(), dc, ' '.join(points), name.lower(), name.lower(), name, SOURCE_OHMS))


def deck(header, netlist, array):
    waves, start, sense_edges, stop = controls()
    lines = ['hulotp column margin, one 0 and one 1 read at 200 MHz',
             '.include %s' % header, '.include %s' % netlist, '.include %s' % array, '',
             '* SUPPLIES',
             'vdd VDD 0 {vdd}', 'vppe VPPE 0 {vppe}', 'rwvpp VDD VPP 0.5', '', '* CONTROLS']
    for name, steps in waves.items():
        lines.append(source(name, steps, start.get(name, 0)))
    wls = ' '.join('WL%d' % r for r in range(16))
    lines += ['', '* COLUMN WITH ITS DRIVERS',
              'xcd RDA 0 IDLB 0 0 0 0 0 BLPRE 0 0 VPPE SLG SLB SLA BL BLPREB VDD VPP 0 0 otp_coldrv',
              'xwl0 WLEN0 VPPE WL0 VDD VPP 0 otp_wldrv',
              'xwl1 WLEN1 VPPE WL1 VDD VPP 0 otp_wldrv']
    lines += ['vwl%d WL%d 0 0' % (r, r) for r in range(2, 16)]
    lines += ['cwwl0 WL0 0 14f', 'cwwl1 WL1 0 14f',
              'xcol %s BL SLG SLB SLA BLPREB ISO DLPREB LOADB SAENB DOUT VDD VPP 0 hulotp_col0' % wls,
              'cdout DOUT 0 10f', '',
              '* Trip-point probe, open in the reads and closed by alter for the sweep',
              'rforce xcol.dline force 1e12', 'vforce force 0 dc 0', '',
              '.option method=gear',
              '.control',
              'save v(xcol.dline) v(saenb) v(dout)',
              'tran 100p %.6g' % stop]
    lines += ['meas tran vline%d find v(xcol.dline) when v(saenb)=$&vhalf fall=%d' % (i, i + 1)
              for i in range(len(sense_edges))]
    lines += ['meas tran dout0 find v(dout) at=%.6g' % ((sense_edges[0] + 1.5) * PERIOD),
              'meas tran dout1 find v(dout) at=%.6g' % ((sense_edges[1] + 1.5) * PERIOD)]
    lines += ['echo "%s = $&%s"' % (name, name) for name in ('vline0', 'vline1', 'dout0', 'dout1')]
    lines += ['alter v%s dc = %s' % (name.lower(), '$&vsupply' if level else '0')
              for name, level in DC_LEVELS.items() if level != start.get(name, 0)]
    lines += ['alter rforce = 1',
              'dc vforce 0 $&vsupply 2m',
              'meas dc trip when v(dout)=$&vhalf rise=1',
              'echo "trip = $&trip"',
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def figures(log, vdd):
    values = {}
    for line in log.splitlines():
        match = re.match(r'^(vline0|vline1|trip|dout0|dout1) = (\S+)$', line.strip())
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
    zero = values['trip'] - values['vline0']
    one = values['vline1'] - values['trip']
    wrong = int(values['dout0'] > vdd / 2) + int(values['dout1'] < vdd / 2)
    return {'dline_margin_mv': 1000 * min(zero, one), 'margin0_mv': 1000 * zero,
            'margin1_mv': 1000 * one, 'trip_mv': 1000 * values['trip'],
            'dline0_mv': 1000 * values['vline0'], 'dline1_mv': 1000 * values['vline1'],
            'read_errors': wrong}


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
    except (OSError, pattern.PatternError) as error:
        print('margin: %s' % error, file=sys.stderr)
        return 1
    array_path = os.path.join(workdir, 'margin_array.spice')
    deck_path = os.path.join(workdir, 'margin.sp')
    with open(array_path, 'w') as handle:
        handle.write(array)
    text = deck(header, netlist, array_path)
    text = text.replace('$&vhalf', '%.6g' % (vdd / 2)).replace('$&vsupply', '%.6g' % vdd)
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
