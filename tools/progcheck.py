#!/usr/bin/env python3
import argparse
import json
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import rawfile  # noqa: E402
import stim  # noqa: E402
import waves  # noqa: E402

HOLD = 1e-9     # a stress counts when it lasts this long


class CheckError(Exception):
    pass


def intervals(time, wave, level):
    """(start, stop) of each stretch where wave is above level."""
    above = wave > level
    edges = numpy.flatnonzero(above[1:] != above[:-1]) + 1
    bounds = numpy.concatenate(([0], edges, [len(wave)]))
    out = []
    for i in range(len(bounds) - 1):
        if above[bounds[i]]:
            out.append((time[bounds[i]], time[min(bounds[i + 1], len(time) - 1)]))
    return out


def falling(time, wave, level):
    """Times at which wave falls through level, interpolated."""
    above = wave > level
    edges = numpy.flatnonzero(above[:-1] & ~above[1:])
    return [time[e] + (level - wave[e]) * (time[e + 1] - time[e]) / (wave[e + 1] - wave[e]) for e in edges]


def vector(vectors, net):
    if net == '0':
        return numpy.zeros_like(vectors['time'])
    name = 'v(%s)' % net
    if name not in vectors:
        raise CheckError('the run saved no %s' % name)
    return vectors[name]


def pair_max(vectors, time, a, b, start, stop):
    """Held and peak voltage between two nets within [start, stop]."""
    cut = waves.window(time, start, stop, vector(vectors, a), vector(vectors, b))
    difference = numpy.abs(cut[1] - cut[2])
    return waves.persistent_max(cut[0], difference, HOLD), float(numpy.max(difference))


def terminal_pairs(nets):
    """Distinct pairs of a device's four terminal nets, each sorted, in terminal order."""
    pairs = []
    for i in range(4):
        for j in range(i + 1, 4):
            pair = tuple(sorted((nets[i], nets[j])))
            if nets[i] != nets[j] and pair not in pairs:
                pairs.append(pair)
    return pairs


def device_stress(vectors, mapping, start, stop):
    """Held and peak sg13_lv voltage between any two terminals, and held sg13_hv gate voltage."""
    time = vectors['time']
    pairs = set()
    for nets in mapping['lv']:
        pairs.update(terminal_pairs(nets))
    held, peak = [], []
    for a, b in sorted(pairs):
        h, p = pair_max(vectors, time, a, b, start, stop)
        held.append(h)
        peak.append(p)
    gate = 0.0
    for g, d, s in mapping['hv']:
        for other in (d, s):
            if g != other:
                gate = max(gate, pair_max(vectors, time, g, other, start, stop)[0])
    return max(held), max(peak), gate


def selected(fuses, row, data):
    """Fuse types that the operation blows in each column of its row."""
    chosen = {}
    for column in range(pattern.COLUMNS):
        code = '%d%d' % (data >> (column + 8) & 1, data >> column & 1)
        if pattern.BLOWN[code]:
            chosen[column] = pattern.BLOWN[code]
    return chosen


def evaluate(vectors, mapping, fuses, operation, period, vdd):
    edge, row, data, end = operation
    time = vectors['time']
    if time[-1] < end:
        raise CheckError('the run ends at %.4g s, before the operation at %.4g s' % (time[-1], end))
    start = edge - period
    signals = mapping['signals']
    sink = vector(vectors, signals['sink'])
    pulses = [(a, b) for a, b in intervals(time, sink, vdd / 2) if a >= start and b <= end]
    if len(pulses) != 4:
        raise CheckError('found %d sink pulses in the operation, expected 4' % len(pulses))
    slhi = vector(vectors, signals['slhi'])
    highs = [(a, b) for a, b in intervals(time, slhi, vdd / 2) if a >= start and b <= end]
    if len(highs) != len(pulses):
        raise CheckError('found %d SLHI pulses in the operation, expected %d' % (len(highs), len(pulses)))
    for (high_start, high_stop), (sink_start, _) in zip(highs, pulses):
        if not high_start < sink_start < high_stop:
            raise CheckError('the sink pulse at %.4g s is not inside an SLHI pulse' % sink_start)
    busy = vector(vectors, signals['busy'])
    if numpy.interp(end, time, busy) > vdd / 2:
        raise CheckError('BUSY is still high at the end of the operation')

    # fuses as the pattern has them, checked against the netlist
    chosen = selected(fuses, row, data)
    for fuse in mapping['fuses']:
        expect_blown = pattern.BLOWN[fuses[fuse['row']][fuse['column']]] == fuse['type']
        if expect_blown == fuse['intact']:
            raise CheckError('fuse %s of row %d column %d does not match the pattern'
                             % (fuse['type'], fuse['row'], fuse['column']))
    targets = [f for f in mapping['fuses'] if f['intact'] and f['row'] == row
               and chosen.get(f['column']) == f['type']]
    others = [f for f in mapping['fuses'] if f['intact'] and f not in targets]
    result = {}

    # SELECTED FUSES
    # The first cycle of each pulse is the sink taking the bitline down, so it is left out.
    # The window ends where the SL leaves VPPE, a cycle before the sink turns off.
    lowest = []
    for fuse in targets:
        difference = vector(vectors, fuse['line']) - vector(vectors, fuse['node'])
        for (a, _), (_, high_stop) in zip(pulses, highs):
            cut = waves.window(time, a + period, high_stop, difference)
            lowest.append(waves.persistent_min(cut[0], cut[1], HOLD))
    if targets:
        result['selected_min_v'] = min(lowest)
    result['selected_fuses'] = len(targets)

    # UNSELECTED FUSES
    held, peak = [], []
    for fuse in others:
        h, p = pair_max(vectors, time, fuse['line'], fuse['node'], start, end)
        held.append(h)
        peak.append(p)
    result['unselected_max_v'] = max(held)
    result['unselected_peak_v'] = max(peak)

    # DEVICES
    result['lv_max_v'], result['lv_peak_v'], result['hv_gate_max_v'] = device_stress(vectors, mapping, start, end)

    # VI AND FLOATING NODES
    vi = vector(vectors, signals['vi'])
    raises = [a for a, _ in highs]
    rise, dip = 0.0, 0.0
    for index, (a, b) in enumerate(pulses):
        reference = numpy.interp(a, time, vi)
        # up to the next S3, or past S5 and S6 after the last pulse
        stop = raises[index + 1] if index + 1 < len(raises) else b + 5 * period
        cut = waves.window(time, a, stop, vi)
        rise = max(rise, float(numpy.max(cut[1])) - reference)
        dip = max(dip, reference - float(numpy.min(cut[1])))
    result['vi_rise_mv'] = 1000 * rise
    result['vi_dip_mv'] = 1000 * dip

    # VI AT EACH S1
    # S1 starts where ALLWL falls for the last time before the S3 of its pulse, two cycles
    # ahead. VI is taken against VPPE/2 at that edge.
    allwl = vector(vectors, signals['allwl'])
    vppe = vector(vectors, signals['vppe'])
    falls = falling(time, allwl, vdd / 2)
    offsets = []
    for number, (high_start, _) in enumerate(highs, 1):
        before = [t for t in falls if start <= t < high_start]
        if not before or not 1.5 * period < high_start - before[-1] < 2.5 * period:
            raise CheckError('no ALLWL fall two cycles before the SLHI pulse at %.4g s' % high_start)
        edge_s1 = before[-1]
        offset = numpy.interp(edge_s1, time, vi) - numpy.interp(edge_s1, time, vppe) / 2
        result['vi_s1_%d_mv' % number] = 1000 * offset
        offsets.append(offset)
    result['vi_s1_high_mv'] = 1000 * max(offsets)
    result['vi_s1_low_mv'] = 1000 * min(offsets)

    floating = [f['node'] for f in mapping['fuses'] if f['row'] != row and f['column'] in chosen
                and f['type'] == 'G' and fuses[f['row']][f['column']] == '11']
    if floating:
        levels = [numpy.interp(a, time, vector(vectors, node)) - numpy.interp(a, time, vi)
                  for a, _ in pulses for node in floating]
        result['node_s4_min_mv'] = 1000 * min(levels)
        result['node_s4_max_mv'] = 1000 * max(levels)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description='fuse and device stress of a program bench')
    parser.add_argument('--raw', required=True)
    parser.add_argument('--map', required=True, help='device map from tools/savelist.py')
    parser.add_argument('--pattern', required=True)
    parser.add_argument('--sequence', required=True)
    parser.add_argument('--vdd', type=float, default=None)
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ['SIGNOFF_VDD'])
    except KeyError:
        print('progcheck: no --vdd and no SIGNOFF_VDD', file=sys.stderr)
        return 1
    try:
        with open(args.map) as handle:
            mapping = json.load(handle)
        fuses = pattern.read_pattern(args.pattern)
        plan = stim.schedule(args.sequence)
        if len(plan.programs) != 1:
            raise CheckError('the sequence must hold exactly one program operation')
        edge, _, _, end = plan.programs[0]
        period = float(numpy.min(numpy.diff([e for e in plan.edges if edge <= e <= end])))
        result = evaluate(rawfile.read(args.raw), mapping, fuses, plan.programs[0], period, vdd)
    except (OSError, ValueError, KeyError, CheckError, rawfile.RawError, pattern.PatternError,
            stim.StimulusError) as error:
        print('progcheck: %s' % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print('%s = %.4f' % (name, value) if isinstance(value, float) else '%s = %d' % (name, value))
    if 'selected_min_v' not in result:
        print('progcheck: the operation selects no intact fuse', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
