#!/usr/bin/env python3
import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import stim  # noqa: E402

SIGNALS = ['READ', 'BUSY'] + ['DOUT%d' % i for i in range(8)]


class CheckError(Exception):
    pass


def load(path, names):
    """wrdata output: a time and a value column for each vector, in the order saved."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CheckError('%s: %s' % (path, error))
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise CheckError('%s: expected %d columns, found %d' % (path, 2 * len(names), data.shape[1]))
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise CheckError('%s: time runs backwards' % path)
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop] at which wave crosses level in the given direction."""
    inside = (time >= start) & (time <= stop)
    index = numpy.flatnonzero(inside)
    if len(index) < 2:
        return None
    above = wave[index] > level
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    for e in edges:
        if above[e + 1] == rising:
            i, j = index[e], index[e + 1]
            return time[i] + (level - wave[i]) * (time[j] - time[i]) / (wave[j] - wave[i])
    return None


def settle(time, wave, level, start, stop, high):
    """Time after which wave stays on its final side of level up to stop, or None if it never leaves it."""
    inside = (time >= start) & (time <= stop)
    index = numpy.flatnonzero(inside)
    wrong = (wave[index] > level) != high
    if not numpy.any(wrong):
        return None
    last = index[numpy.flatnonzero(wrong)[-1]]
    if last + 1 >= len(time):
        return time[last]
    i, j = last, last + 1
    return time[i] + (level - wave[i]) * (time[j] - time[i]) / (wave[j] - wave[i])


def check(time, waves, reads, words, vdd):
    """Bit errors over every read and the slowest access from READ to a settled DOUT bit."""
    half = vdd / 2
    errors, access = 0, []
    for edge, address, period in reads:
        request = crossing(time, waves['READ'], half, edge - period, edge, rising=True)
        if request is None:
            raise CheckError('no READ edge before the read of word %d at %.4g s' % (address, edge))
        sample = edge + 5.5 * period
        if sample > time[-1]:
            raise CheckError('the run ends before the read of word %d is latched' % address)
        expected = words[address]
        for bit in range(8):
            high = bool(expected >> bit & 1)
            wave = waves['DOUT%d' % bit]
            value = numpy.interp(sample, time, wave)
            if (value > half) != high:
                errors += 1
                continue
            valid = settle(time, wave, half, request, sample, high)
            if valid is not None:
                access.append(valid - request)
    return errors, access


def start_state(time, waves, reads, words, vdd):
    """Bits of DOUT that do not hold the complement of the first word read when its READ rises."""
    edge, address, period = reads[0]
    request = crossing(time, waves['READ'], vdd / 2, edge - period, edge, rising=True)
    if request is None:
        raise CheckError('no READ edge before the read of word %d at %.4g s' % (address, edge))
    return [bit for bit in range(8) if (numpy.interp(request, time, waves['DOUT%d' % bit]) > vdd / 2)
            == bool(words[address] >> bit & 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description='bit errors and access time of a read bench')
    parser.add_argument('--data', required=True, help='wrdata file of READ, BUSY and DOUT0 to DOUT7')
    parser.add_argument('--pattern', required=True)
    parser.add_argument('--sequence', required=True)
    parser.add_argument('--vdd', type=float, default=None)
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ['SIGNOFF_VDD'])
        fuses = pattern.read_pattern(args.pattern)
        plan = stim.schedule(args.sequence)
        if not plan.reads:
            raise CheckError('the sequence holds no read')
        time, waves = load(args.data, SIGNALS)
        words = [pattern.word(fuses, a) for a in range(32)]
        errors, access = check(time, waves, plan.reads, words, vdd)
        unset = start_state(time, waves, plan.reads, words, vdd)
    except KeyError:
        print('readcheck: no --vdd and no SIGNOFF_VDD', file=sys.stderr)
        return 1
    except (OSError, CheckError, pattern.PatternError, stim.StimulusError) as error:
        print('readcheck: %s' % error, file=sys.stderr)
        return 1
    print('bit_errors = %d' % errors)
    print('reads = %d' % len(plan.reads))
    if unset:
        print('readcheck: DOUT%s did not start at the complement of the first word, so the first read '
              'times no change on it' % ','.join(map(str, unset)), file=sys.stderr)
        return 1
    if not access:
        print('readcheck: no DOUT bit changed, so no access time was measured', file=sys.stderr)
        return 1
    print('access_ns = %.3f' % (max(access) * 1e9))
    return 0


if __name__ == '__main__':
    sys.exit(main())
