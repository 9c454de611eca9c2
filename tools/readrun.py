#!/usr/bin/env python3
"""Read bench of the whole macro: read every word of a fuse pattern, then print bit_errors and access_ns."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import readcheck  # noqa: E402
import stim  # noqa: E402
import wr  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description='read all words of a pattern with the whole macro')
    parser.add_argument('--pattern', required=True, help='fuse pattern, blown fuses as 10 kOhm')
    parser.add_argument('--sequence', required=True, help='sequence of the reads')
    args = parser.parse_args(argv)
    try:
        workdir, header, netlist, vdd = wr.settings()
    except KeyError as error:
        print('readrun: %s is not set' % error, file=sys.stderr)
        return 1
    except ValueError as error:
        print('readrun: SIGNOFF_VDD is not a number: %s' % error, file=sys.stderr)
        return 1
    try:
        fuses = pattern.read_pattern(args.pattern)
        with open(netlist) as handle:
            column_netlist = handle.read()
        data = wr.read_words(workdir, header, netlist, column_netlist, fuses, args.sequence, vdd)
    except (OSError, wr.WriteReadError, pattern.PatternError, stim.StimulusError) as error:
        print('readrun: %s' % error, file=sys.stderr)
        return 1
    return readcheck.main(['--data', data, '--pattern', args.pattern, '--sequence', args.sequence])


if __name__ == '__main__':
    sys.exit(main())
