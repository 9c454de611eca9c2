#!/usr/bin/env python3
import argparse
import sys

INPUTS = ['CLK', 'RSTB', 'READ', 'PGM'] + ['A%d' % i for i in range(5)] + ['DIN%d' % i for i in range(16)]
EDGE = 100e-12          # input rise and fall time
SOURCE_OHMS = 500       # host output impedance
TIME = '%.12g'          # six digits cannot resolve an edge past 10 us
READ_CYCLES = 6         # edges 0 to 5, the next READ is sampled at edge 6
PROGRAM_CYCLES = 114    # P0 to P5 took 110 cycles at 10 MHz in every run, BUSY is checked


class StimulusError(Exception):
    pass


def number(text):
    scale = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
    low = text.lower()
    for suffix in ('meg', 'f', 'p', 'n', 'u', 'm', 'k', 'g'):
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * scale[suffix]
    return float(low)


def parse(path):
    """Operations of a sequence file, one a line."""
    ops = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split('#', 1)[0].split()
            if not words:
                continue
            try:
                ops.append(_operation(words))
            except (ValueError, IndexError, StimulusError) as error:
                raise StimulusError('%s:%d: %s' % (path, line_number, error or 'bad operation'))
    if not ops:
        raise StimulusError('%s: no operation' % path)
    return ops


def _operation(words):
    kind, args = words[0], words[1:]
    if kind == 'clock':
        if args == ['stop']:
            return ('clock', 0.0)
        frequency = number(args[0])
        if frequency <= 0 or len(args) != 1:
            raise StimulusError('clock needs one positive frequency or stop')
        return ('clock', frequency)
    if kind == 'reset' and len(args) == 1:
        return ('reset', int(args[0]))
    if kind == 'mark' and len(args) == 1 and args[0].isidentifier():
        return ('mark', args[0].lower())
    if kind == 'idle' and len(args) == 1:
        return ('idle', number(args[0]))
    if kind == 'read' and len(args) == 1:
        address = int(args[0], 0)
        if not 0 <= address < 32:
            raise StimulusError('address %d out of range' % address)
        return ('read', address)
    if kind == 'readhold' and len(args) == 2:
        address = int(args[0], 0)
        if not 0 <= address < 32:
            raise StimulusError('address %d out of range' % address)
        return ('readhold', address, number(args[1]))
    if kind == 'program' and len(args) in (2, 3):
        row, data = int(args[0], 0), int(args[1], 16)
        cycles = int(args[2]) if len(args) == 3 else PROGRAM_CYCLES
        if not 0 <= row < 16 or not 0 <= data < 1 << 16:
            raise StimulusError('row or data out of range')
        return ('program', row, data, cycles)
    raise StimulusError('unknown operation %r' % ' '.join(words))


class Schedule:
    """Input waveforms and the events that the checks need."""

    def __init__(self, ops):
        self.points = {name: [(0.0, 0)] for name in INPUTS}
        self.reads = []       # (edge 0 time, address, clock period)
        self.programs = []    # (edge 0 time, row, data, end time)
        self.holds = []       # (start, address, stop) of READ held high
        self.marks = {}
        self.time = 2e-9
        self.period = 0.0
        self.edges = []
        for op in ops:
            getattr(self, '_' + op[0])(*op[1:])
        self.end = self.time + 2e-9

    def _set(self, name, time, level):
        points = self.points[name]
        last = points[-1][1]
        if last == level:
            return
        if time < points[-1][0] + EDGE:
            raise StimulusError('%s changes twice within one edge at %.3g s' % (name, time))
        points.append((time, last))
        points.append((time + EDGE, level))

    def _tick(self):
        """One clock cycle from now: returns the time of its rising edge."""
        if not self.period:
            raise StimulusError('clock is stopped')
        rise = self.time + self.period / 2
        self._set('CLK', rise - EDGE / 2, 1)
        self._set('CLK', rise + self.period / 2 - EDGE / 2, 0)
        self.edges.append(rise)
        self.time += self.period
        return rise

    def _clock(self, frequency):
        self.period = 1.0 / frequency if frequency else 0.0

    def _reset(self, cycles):
        self._set('RSTB', self.time, 0)
        for _ in range(cycles):
            if self.period:
                self._tick()
            else:
                self.time += 10e-9
        self.time += 2e-9
        self._set('RSTB', self.time, 1)
        self.time += 2e-9

    def _mark(self, name):
        if name in self.marks:
            raise StimulusError('mark %s given twice' % name)
        self.marks[name] = self.time

    def _idle(self, duration):
        stop = self.time + duration
        while self.period and self.time + self.period <= stop:
            self._tick()
        self.time = max(self.time, stop)

    def _request(self, pin, address, data):
        quarter = self.period / 4
        start = self.time + quarter
        for bit in range(5):
            self._set('A%d' % bit, start, address >> bit & 1)
        if data is not None:
            for bit in range(16):
                self._set('DIN%d' % bit, start, data >> bit & 1)
        self._set(pin, start, 1)
        edge = self._tick()
        self._set(pin, edge + quarter, 0)
        return edge

    def _read(self, address):
        edge = self._request('READ', address, None)
        for _ in range(READ_CYCLES - 1):
            self._tick()
        self.reads.append((edge, address, self.period))

    def _readhold(self, address, duration):
        # READ stays high, so the sequencer takes a read at the first edge that it can.
        start = self.time + self.period / 4 if self.period else self.time
        for bit in range(5):
            self._set('A%d' % bit, start, address >> bit & 1)
        self._set('READ', start, 1)
        self._idle(duration)
        self._set('READ', self.time, 0)
        self.holds.append((start, address, self.time))

    def _program(self, row, data, cycles):
        edge = self._request('PGM', row << 1, data)
        for _ in range(cycles - 1):
            self._tick()
        self.programs.append((edge, row, data, self.time))

    def spice(self):
        lines = ['* Generated by tools/stim.py. Do not edit.']
        for name in INPUTS:
            points = self.points[name] + [(self.end, self.points[name][-1][1])]
            pairs = ['%s %s' % (TIME % time, '{vdd}' if level else '0') for time, level in points]
            lines.append('VS%s s_%s 0 PWL(' % (name, name.lower()))
            lines += ['+ ' + ' '.join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
            lines.append('+ )')
            lines.append('RS%s s_%s %s %d' % (name, name.lower(), name, SOURCE_OHMS))
        lines.append('.param tstop=' + TIME % self.end)
        for name, time in sorted(self.marks.items()):
            lines.append('.param %s=%s' % (name, TIME % time))
            lines.append('.csparam %s=%s' % (name, TIME % time))
        return '\n'.join(lines) + '\n'


def schedule(path):
    return Schedule(parse(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description='input waveforms of a sequence file')
    parser.add_argument('sequence')
    parser.add_argument('--out', required=True)
    args = parser.parse_args(argv)
    try:
        text = schedule(args.sequence).spice()
    except (OSError, StimulusError) as error:
        print('stim: %s' % error, file=sys.stderr)
        return 1
    with open(args.out, 'w') as handle:
        handle.write(text)
    return 0


if __name__ == '__main__':
    sys.exit(main())
