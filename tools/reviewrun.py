#!/usr/bin/env python3
import argparse
import json
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deckrun  # noqa: E402
import pattern  # noqa: E402
import progcheck  # noqa: E402
import rawfile  # noqa: E402
import stim  # noqa: E402
import wr  # noqa: E402

RAMP = (100e-9, 1100e-9)    # VDD from 0 V to its corner value at power-up
OUTPUTS = ['dout%d' % bit for bit in range(pattern.COLUMNS)]


class ReviewError(Exception):
    pass


# STRESS

def fuse_max(vectors, mapping, start, stop, skip=()):
    """Largest voltage held for 1 ns across an intact fuse within [start, stop]."""
    time = vectors['time']
    held = [progcheck.pair_max(vectors, time, f['line'], f['node'], start, stop)[0]
            for f in mapping['fuses'] if f['intact'] and (f['row'], f['column'], f['type']) not in skip]
    if not held:
        raise ReviewError('the device map holds no intact fuse')
    return max(held)


# CASES

def falls(points):
    """Times at which a stimulus input goes low."""
    return [points[i][0] for i in range(1, len(points)) if points[i - 1][1] and not points[i][1]]


def rises(points):
    return [points[i][0] for i in range(1, len(points)) if points[i][1] and not points[i - 1][1]]


def rises_of(time, wave, level):
    above = wave > level
    index = numpy.flatnonzero(~above[:-1] & above[1:])
    return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]) for i in index]


def reset_case(vectors, mapping, fuses, plan, vdd):
    """Reset in S4 of a program operation, then a READ held until it is taken."""
    if len(plan.programs) != 1 or len(plan.holds) != 1:
        raise ReviewError('the sequence needs one program operation and one held read')
    edge, row, data, _ = plan.programs[0]
    resets = [t for t in falls(plan.points['RSTB']) if t > edge]
    if len(resets) != 1:
        raise ReviewError('the sequence needs one reset after the program request')
    reset = resets[0]
    time = vectors['time']
    if time[-1] < plan.holds[0][2]:
        raise ReviewError('the run ends at %.4g s, before the held read' % time[-1])
    signals = mapping['signals']
    for name in ('sink', 'slhi'):
        if numpy.interp(reset, time, progcheck.vector(vectors, signals[name])) < vdd / 2:
            raise ReviewError('the reset at %.4g s does not fall in S4, %s is low' % (reset, name.upper()))

    # FUSES
    # The fuses that the operation programs see VPPE in S4 by design and are left out.
    selected = {(row, column, kind) for column, kind in progcheck.selected(fuses, row, data).items()}
    result = {'fuse_max_v': fuse_max(vectors, mapping, edge, time[-1], selected)}
    result['lv_max_v'], _, result['hv_gate_max_v'] = progcheck.device_stress(vectors, mapping, reset, time[-1])

    # READ
    start, address, stop = plan.holds[0]
    busy = progcheck.vector(vectors, signals['busy'])
    taken = [t for t in rises_of(time, busy, vdd / 2) if start < t < stop]
    if not taken:
        raise ReviewError('no read was taken while READ was held')
    result['reads'] = len(taken)
    result['wait_ns'] = 1e9 * (taken[0] - rises(plan.points['RSTB'])[-1])
    result['vpp_read_v'] = float(numpy.interp(taken[0], time, progcheck.vector(vectors, signals['vpp'])))
    expected = pattern.word(fuses, address)
    errors = 0
    for bit in range(pattern.COLUMNS):
        level = numpy.interp(stop, time, progcheck.vector(vectors, 'dout%d' % bit)) > vdd / 2
        errors += int(level != bool(expected >> bit & 1))
    result['bit_errors'] = errors
    return result


def powerup_case(vectors, mapping, fuses, plan, vdd):
    """VDD ramp with VPPE present and RSTB low, then RSTB released with the clock running."""
    time = vectors['time']
    releases = rises(plan.points['RSTB'])
    if len(releases) != 1 or releases[0] < RAMP[1]:
        raise ReviewError('the sequence must release RSTB once, after the VDD ramp')
    if time[-1] < plan.end - 1e-9:
        raise ReviewError('the run ends at %.4g s, before the sequence' % time[-1])
    result = {'fuse_max_v': fuse_max(vectors, mapping, time[0], time[-1])}
    result['lv_max_v'], _, result['hv_gate_max_v'] = progcheck.device_stress(vectors, mapping, time[0],
                                                                             time[-1])
    signals = mapping['signals']
    busy = progcheck.vector(vectors, signals['busy'])
    result['busy_end_v'] = float(busy[-1])
    result['vpp_end_v'] = float(progcheck.vector(vectors, signals['vpp'])[-1])
    if busy[-1] > vdd / 2:
        raise ReviewError('BUSY is still high at the end of the power-up')
    return result


CASES = {'reset': reset_case, 'powerup': powerup_case}


def ramped(deck, vdd_source):
    """The deck with its VDD source replaced by the power-up ramp."""
    old = 'vdd VDD 0 {vdd}'
    out = [part.replace(old, vdd_source) for part in deck]
    if sum(part.count(vdd_source) for part in out) != 1:
        raise ReviewError('the harness has no single source "%s"' % old)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description='review case of the whole macro: reset in S4, or power-up')
    parser.add_argument('case', choices=sorted(CASES))
    parser.add_argument('--pattern', required=True)
    parser.add_argument('--sequence', required=True)
    parser.add_argument('--sequencer', choices=sorted(wr.SEQUENCER), default='cosim')
    parser.add_argument('--reltol', help='reltol of the analysis, in place of the harness value')
    args = parser.parse_args(argv)
    try:
        workdir, header, netlist, vdd = wr.settings()
    except (KeyError, ValueError) as error:
        print('reviewrun: %s' % error, file=sys.stderr)
        return 1
    name = args.case
    try:
        with open(netlist) as handle:
            column_netlist = handle.read()
        fuses = pattern.read_pattern(args.pattern)
        plan = stim.schedule(args.sequence)
        array, stimulus = deckrun.inputs(workdir, name, column_netlist, fuses, plan)
        saves, mapping_path = deckrun.save_list(workdir, name, netlist, args.sequencer, array)
        body = ['.save ' + ' '.join('v(%s)' % net for net in OUTPUTS), '.tran 1n {tstop}',
                '.control', 'run', 'write %s.raw' % name, '.endc', '.end']
        deck = deckrun.compose('hulotp review case, %s' % name, body, header, netlist, args.sequencer,
                               array, stimulus, saves, args.reltol)
        if name == 'powerup':
            deck = ramped(deck, 'vdd VDD 0 pwl(0 0 %g 0 %g {vdd})' % RAMP)
        code, log = wr.ngspice(workdir, name, deck)
        bad = deckrun.failures(code, log)
        if bad:
            raise ReviewError('ngspice failed in %s: %s' % (name, bad[0]))
        with open(mapping_path) as handle:
            mapping = json.load(handle)
        result = CASES[name](rawfile.read(os.path.join(workdir, name + '.raw')), mapping, fuses, plan, vdd)
    except (OSError, ValueError, ReviewError, deckrun.DeckError, progcheck.CheckError, rawfile.RawError,
            pattern.PatternError, stim.StimulusError) as error:
        print('reviewrun: %s' % error, file=sys.stderr)
        return 1
    for key, value in result.items():
        print('%s = %.4f' % (key, value) if isinstance(value, float) else '%s = %d' % (key, value))
    return 0


if __name__ == '__main__':
    sys.exit(main())
