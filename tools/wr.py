#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402
import rawfile  # noqa: E402
import readcheck  # noqa: E402
import stim  # noqa: E402
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOW_VOLTS = 3.0
HOLD = 1e-9
CODE = {'G': '00', 'B': '01', 'A': '10'}


class WriteReadError(Exception):
    pass


def fuse_names(nodes, row, column):
    """Raw-file names of a cell's node and of its three SLs. nodes holds the node net of each row
    inside the column."""
    node = 'v(xdut.xcol%d.%s)' % (column, nodes[row].lower())
    return node, {fuse: 'v(xdut.sl%s%d)' % (fuse.lower(), column) for fuse in 'GBA'}


def blown_after(fuses, vectors, nodes, volts=BLOW_VOLTS, hold=HOLD):
    """The pattern after a run: each intact fuse that held at least volts for hold seconds is blown.
    Returns the new pattern and the cells that would hold two blown fuses."""
    time = vectors['time']
    after = [list(row) for row in fuses]
    doubled = []
    for row in range(pattern.ROWS):
        for column in range(pattern.COLUMNS):
            node, lines = fuse_names(nodes, row, column)
            missing = [name for name in [node] + list(lines.values()) if name not in vectors]
            if missing:
                raise WriteReadError('the run saved no %s' % ', '.join(missing))
            already = pattern.BLOWN[fuses[row][column]]
            stressed = [fuse for fuse in 'GBA' if fuse != already and
                        waves.persistent_max(time, numpy.abs(vectors[lines[fuse]] - vectors[node]), hold) >= volts]
            if not stressed:
                continue
            if already or len(stressed) > 1:
                doubled.append((row, column))
            else:
                after[row][column] = CODE[stressed[0]]
    return after, doubled


def check_done(vectors, programs, vdd):
    """Each program operation has ended, BUSY low at its end."""
    if 'v(busy)' not in vectors:
        raise WriteReadError('the run saved no v(busy)')
    for _, row, _, end in programs:
        if end > vectors['time'][-1]:
            raise WriteReadError('the run stopped before the operation on row %d ended' % row)
        if numpy.interp(end, vectors['time'], vectors['v(busy)']) > vdd / 2:
            raise WriteReadError('BUSY is still high at the end of the operation on row %d' % row)


def intended(fuses, programs):
    """The pattern that the program operations ask for."""
    after = [list(row) for row in fuses]
    for _, row, data, _ in programs:
        for column in range(pattern.COLUMNS):
            after[row][column] = '%d%d' % (data >> (column + 8) & 1, data >> column & 1)
    return after


PROG = os.path.splitext(os.path.basename(sys.argv[0]))[0]

# The sequencer as its gate netlist in Icarus, or as kit cells at transistor level.
SEQUENCER = {
    'cosim': ['%s/build/seq/otp_seq_cosim.spice' % ROOT],
    'cells': ['%s/build/seq/otp_seq.spice' % ROOT,
              '$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'],
}


def sequencer_files(form):
    return [path.replace('$PDK_ROOT', os.environ['PDK_ROOT']) for path in SEQUENCER[form]]

# A run that stops early with a timestep too small runs again in a fresh ngspice in the
# next form. The stops are repeatable for a given netlist and form, and no one form ran
# every corner through (notes/bench-operating-point-cold.md). A second run of d_cosim in
# the same ngspice waits forever, so each try takes its own ngspice.
PROGRAM_TRIES = [('cosim', None), ('cosim', '3e-4')]
READ_TRIES = [('cosim', None), ('cells', None), ('cells', '1e-4')]


def harness(sequencer='cosim'):
    """The bench harness, with its includes from the project's root. With the kit cells the
    default solver takes the place of KLU."""
    with open(os.path.join(ROOT, 'benches', 'harness.spice')) as handle:
        text = handle.read().replace('$PDK_ROOT', os.environ['PDK_ROOT'])
    text = text.replace('.include spice/', '.include %s/spice/' % ROOT)
    if sequencer == 'cells':
        options = [line for line in text.splitlines() if line.startswith('.option') and ' klu ' in line]
        if len(options) != 1:
            raise WriteReadError('the harness has no single option line with klu')
        text = text.replace(options[0], options[0].replace(' klu ', ' '))
    return text


def stopped(log):
    """The run ended early with a timestep too small."""
    return 'timestep too small' in log.lower()


def tighter(deck, reltol):
    """The deck at another reltol, set just before the analysis."""
    at = next(i for i, line in enumerate(deck) if line.startswith('.tran '))
    return deck[:at] + ['.option reltol=%s' % reltol] + deck[at:]


def ngspice(workdir, name, deck):
    deck_path = os.path.join(workdir, name + '.sp')
    with open(deck_path, 'w') as handle:
        handle.write('\n'.join(deck) + '\n')
    run = subprocess.run(['ngspice', '-b', deck_path], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, name + '.log'), 'w') as handle:
        handle.write(log)
    return run.returncode, log


def simulate(workdir, name, header, netlist, array_text, sequence, control, step='1n',
             tries=PROGRAM_TRIES, initial=()):
    """Run one deck, trying each form in turn while a run stops early. Returns the form.
    initial holds cards that go ahead of the analysis."""
    array_path = os.path.join(workdir, name + '_array.spice')
    with open(array_path, 'w') as handle:
        handle.write(array_text)
    stimulus_path = os.path.join(workdir, name + '_stim.spice')
    with open(stimulus_path, 'w') as handle:
        handle.write(stim.schedule(sequence).spice())
    for index, (sequencer, reltol) in enumerate(tries):
        deck = ['hulotp write and read, %s' % name, '.include %s' % header, '.include %s' % netlist,
                harness(sequencer)]
        deck += ['.include %s' % path for path in sequencer_files(sequencer)]
        deck += ['.include %s' % array_path, '.include %s' % stimulus_path] + list(initial)
        deck += ['.tran %s {tstop}' % step, '.control'] + control + ['.endc', '.end']
        if reltol:
            deck = tighter(deck, reltol)
        code, log = ngspice(workdir, name if index == 0 else '%s_try%d' % (name, index + 1), deck)
        if not stopped(log):
            break
        print('%s: the %s run with the sequencer %s at reltol %s stopped early' %
              (PROG, name, sequencer, reltol or '1e-3'), file=sys.stderr)
    bad = [line for line in log.splitlines() if line.lower().lstrip().startswith(('error', 'fatal'))]
    if stopped(log):
        bad.append('every try stopped with a timestep too small')
    if code != 0 or bad:
        raise WriteReadError('ngspice failed in %s: %s' % (name, (bad or ['exit %d' % code])[0]))
    print('%s: the %s run took the sequencer %s at reltol %s' % (PROG, name, sequencer, reltol or '1e-3'),
          file=sys.stderr)
    return sequencer, reltol


def settings():
    """Run folder, header, cell netlist and VDD that signoff gives a command bench."""
    os.environ['PDK_ROOT']
    return (os.environ['SIGNOFF_DIR'], os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'],
            float(os.environ['SIGNOFF_VDD']))


def complement_start(column_netlist, fuses, sequence, vdd):
    """Cards that start the output latch of every column at the complement of the first word
    read, so that every bit of that read changes and is timed, blank array included."""
    if 'saout' not in pattern.Column(column_netlist).nets():
        raise WriteReadError('otp_column has no net SAOUT, whose level sets the first DOUT')
    first = stim.schedule(sequence).reads[0][1]
    data = pattern.word(fuses, first)
    # DOUT is the inverse of SAOUT, so SAOUT starts at the bit itself. The gate netlist in
    # Icarus holds SAENB low for its first nanosecond, which senses the precharged DLINE and
    # undoes an .ic, so each latch is pulled through 1 kOhm until 4 ns and let go by 5 ns.
    cards = []
    for bit in range(pattern.COLUMNS):
        node = 'v(xdut.xcol%d.saout)' % bit
        level = vdd if data >> bit & 1 else 0
        cards.append('bstart%d 0 xdut.xcol%d.saout i=(%g-%s)*1m*max(0,min(1,(5n-time)/1n))'
                     % (bit, bit, level, node))
    return cards


def read_words(workdir, header, netlist, column_netlist, fuses, sequence, vdd):
    """Read the words of a fuse pattern with the whole macro. Returns the wrdata file."""
    signals = ' '.join('v(%s)' % name.lower() for name in readcheck.SIGNALS)
    start = complement_start(column_netlist, fuses, sequence, vdd)
    simulate(workdir, 'read', header, netlist, pattern.generate(column_netlist, fuses, 'hulotp', '10k'),
             sequence, ['save ' + signals, 'run', 'wrdata read.txt ' + signals], tries=READ_TRIES,
             initial=start)
    return os.path.join(workdir, 'read.txt')


def main(argv=None):
    parser = argparse.ArgumentParser(description='program rows, blow the stressed fuses, read the words back')
    parser.add_argument('--pattern', required=True, help='fuse pattern before programming')
    parser.add_argument('--program', required=True, help='sequence of the program operations')
    parser.add_argument('--read', required=True, help='sequence of the reads')
    args = parser.parse_args(argv)
    try:
        workdir, header, netlist, vdd = settings()
    except KeyError as error:
        print('wr: %s is not set' % error, file=sys.stderr)
        return 1
    try:
        fuses = pattern.read_pattern(args.pattern)
        programs = stim.schedule(args.program).programs
        reads = stim.schedule(args.read).reads
        if not programs or not reads:
            raise WriteReadError('need program operations and reads')
        with open(netlist) as handle:
            column_netlist = handle.read()
        nodes = pattern.Column(column_netlist).nodes

        saves = ['v(busy)']
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                node, lines = fuse_names(nodes, row, column)
                saves.append(node)
                if row == 0:
                    saves += list(lines.values())
        simulate(workdir, 'program', header, netlist, pattern.generate(column_netlist, fuses, 'hulotp', '10k'),
                 args.program, ['save ' + ' '.join(saves), 'run', 'write program.raw'], step='10n')
        run = rawfile.read(os.path.join(workdir, 'program.raw'))
        check_done(run, programs, vdd)
        after, doubled = blown_after(fuses, run, nodes)

        data = read_words(workdir, header, netlist, column_netlist, after, args.read, vdd)
        time, traces = readcheck.load(data, readcheck.SIGNALS)
        goal = intended(fuses, programs)
        words = [pattern.word(goal, address) for address in range(32)]
        errors, access = readcheck.check(time, traces, reads, words, vdd)
        unset = readcheck.start_state(time, traces, reads, [pattern.word(after, a) for a in range(32)], vdd)
        if unset:
            raise WriteReadError('DOUT%s did not start at the complement of the first word read'
                                 % ','.join(map(str, unset)))
    except (OSError, WriteReadError, pattern.PatternError, stim.StimulusError,
            rawfile.RawError, readcheck.CheckError, ValueError) as error:
        print('wr: %s' % error, file=sys.stderr)
        return 1
    blown = sum(after[r][c] != fuses[r][c] for r in range(pattern.ROWS) for c in range(pattern.COLUMNS))
    print('blown_fuses = %d' % blown)
    print('double_blown_cells = %d' % len(doubled))
    print('bit_errors = %d' % (errors + 2 * len(doubled)))
    if access:
        print('access_ns = %.3f' % (max(access) * 1e9))
    return 0


if __name__ == '__main__':
    sys.exit(main())
