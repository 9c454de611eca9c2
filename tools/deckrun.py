#!/usr/bin/env python3
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import progcheck  # noqa: E402
import savelist  # noqa: E402
import stim  # noqa: E402
import wr  # noqa: E402

ROOT = wr.ROOT
FIGURE = re.compile(r'^\s*([A-Za-z_]\w*) = (\S+)\s*$')
ECHO = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*) = ')


class DeckError(Exception):
    pass


def echoed(deck):
    """Names of the figures that a deck echoes."""
    return [match.group(1) for match in map(ECHO.match, deck) if match]


def compose(title, body, header, netlist, sequencer, array, stimulus, saves=None, reltol=None):
    """The whole deck: the bench's title and body around the macro, its array and its inputs."""
    deck = [title, '.include %s' % header, '.include %s' % netlist,
            wr.harness(sequencer)]
    deck += ['.include %s' % path for path in wr.sequencer_files(sequencer)]
    deck += ['.include %s' % array, '.include %s' % stimulus]
    if saves:
        deck.append('.include %s' % saves)
    deck += body
    if reltol:
        try:
            deck = wr.tighter(deck, reltol)
        except StopIteration:
            raise DeckError('the deck has no .tran line')
    return deck


def inputs(workdir, name, column_netlist, fuses, plan):
    """Array netlist of the pattern and input waveforms of the plan, written into the run folder."""
    array = os.path.join(workdir, name + '_array.spice')
    with open(array, 'w') as handle:
        handle.write(pattern.generate(column_netlist, fuses, 'hulotp', '10k'))
    stimulus = os.path.join(workdir, name + '_stim.spice')
    with open(stimulus, 'w') as handle:
        handle.write(plan.spice())
    return array, stimulus


def save_list(workdir, name, netlist, sequencer, array):
    """Save list and device map of the stress checks, on the netlist that is simulated."""
    saves = os.path.join(workdir, name + '_save.spice')
    mapping = os.path.join(workdir, name + '_map.json')
    netlists = [os.path.join(ROOT, 'spice', 'hulotp.spice'), netlist] + wr.sequencer_files(sequencer)
    if savelist.main(netlists + [array, '--harness', os.path.join(ROOT, 'benches', 'harness.spice'),
                                 '--out', saves, '--map', mapping]) != 0:
        raise DeckError('no save list for the netlist that is simulated')
    return saves, mapping


def failures(code, log):
    bad = [line.strip() for line in log.splitlines() if line.lower().lstrip().startswith(('error', 'fatal'))]
    if wr.stopped(log):
        bad.append('the run stopped with a timestep too small')
    if code != 0 and not bad:
        bad.append('ngspice exited with %d' % code)
    return bad


def figures(log, names):
    """The echoed figures of a run, each once and a number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DeckError('ngspice printed %s for %s' % (match.group(2), match.group(1)))
            if value != value or value in (float('inf'), float('-inf')):
                raise DeckError('ngspice printed %s for %s' % (match.group(2), match.group(1)))
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError('ngspice printed no %s' % ', '.join(missing))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description='run a whole-macro deck on the column that signoff hands over')
    parser.add_argument('deck', help='title, options, analysis and measurements of the bench')
    parser.add_argument('--pattern', required=True, help='fuse pattern, blown fuses as 10 kOhm')
    parser.add_argument('--sequence', required=True)
    parser.add_argument('--sequencer', choices=sorted(wr.SEQUENCER), default='cosim')
    parser.add_argument('--reltol', help='reltol of the analysis, in place of the harness value')
    parser.add_argument('--retry-reltol', help='reltol of a second run in a fresh ngspice when the first '
                        'stops with a timestep too small')
    parser.add_argument('--program-check', action='store_true',
                        help='save every net of the stress checks and run them on program.raw')
    args = parser.parse_args(argv)
    try:
        workdir, header, netlist, vdd = wr.settings()
    except KeyError as error:
        print('deckrun: %s is not set' % error, file=sys.stderr)
        return 1
    except ValueError as error:
        print('deckrun: SIGNOFF_VDD is not a number: %s' % error, file=sys.stderr)
        return 1
    name = os.path.splitext(os.path.basename(args.deck))[0]
    try:
        with open(args.deck) as handle:
            lines = handle.read().splitlines()
        if len(lines) < 2:
            raise DeckError('%s holds no bench' % args.deck)
        names = echoed(lines)
        if not names and not args.program_check:
            raise DeckError('%s echoes no figure' % args.deck)
        with open(netlist) as handle:
            column_netlist = handle.read()
        fuses = pattern.read_pattern(args.pattern)

        array, stimulus = inputs(workdir, name, column_netlist, fuses, stim.schedule(args.sequence))
        saves = mapping = None
        if args.program_check:
            saves, mapping = save_list(workdir, name, netlist, args.sequencer, array)

        deck = compose(lines[0], lines[1:], header, netlist, args.sequencer, array, stimulus, saves, args.reltol)
        code, log = wr.ngspice(workdir, name, deck)

        # A stop at a timestep too small follows the netlist and the tolerance, not the circuit's
        # behaviour, so the same deck runs once more at the tighter tolerance, as wr does.
        if args.retry_reltol and wr.stopped(log):
            print('deckrun: %s stopped with a timestep too small, run again at reltol %s'
                  % (name, args.retry_reltol), file=sys.stderr)
            deck = compose(lines[0], lines[1:], header, netlist, args.sequencer, array, stimulus, saves,
                           args.retry_reltol)
            code, log = wr.ngspice(workdir, name, deck)
        bad = failures(code, log)
        if bad:
            raise DeckError('ngspice failed in %s: %s' % (name, bad[0]))
        found = figures(log, names)
    except (OSError, DeckError, pattern.PatternError, stim.StimulusError) as error:
        print('deckrun: %s' % error, file=sys.stderr)
        return 1
    for figure in names:
        print('%s = %s' % (figure, found[figure]))
    print('deckrun: %s ran with the sequencer %s' % (name, args.sequencer), file=sys.stderr)
    if args.program_check:
        return progcheck.main(['--raw', os.path.join(workdir, 'program.raw'), '--map', mapping,
                               '--pattern', args.pattern, '--sequence', args.sequence, '--vdd', repr(vdd)])
    return 0


if __name__ == '__main__':
    sys.exit(main())
