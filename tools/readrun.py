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
        workdir = os.environ['SIGNOFF_DIR']
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
        os.environ['SIGNOFF_VDD']
        os.environ['PDK_ROOT']
    except KeyError as error:
        print('readrun: %s is not set' % error, file=sys.stderr)
        return 1
    try:
        fuses = pattern.read_pattern(args.pattern)
        with open(netlist) as handle:
            column_netlist = handle.read()
        signals = ' '.join('v(%s)' % name.lower() for name in readcheck.SIGNALS)
        wr.simulate(workdir, 'read', header, netlist, pattern.generate(column_netlist, fuses, 'hulotp', '10k'),
                    args.sequence, ['save ' + signals, 'run', 'wrdata read.txt ' + signals],
                    tries=wr.READ_TRIES)
    except (OSError, wr.WriteReadError, pattern.PatternError, stim.StimulusError) as error:
        print('readrun: %s' % error, file=sys.stderr)
        return 1
    return readcheck.main(['--data', os.path.join(workdir, 'read.txt'),
                           '--pattern', args.pattern, '--sequence', args.sequence])


if __name__ == '__main__':
    sys.exit(main())
