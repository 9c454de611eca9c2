#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DESIGNS = {'rtl': 'rtl/otp_seq.sv', 'gates': 'build/flow/results/ihp-sg13g2/otp_seq/base/6_final.v'}
BENCHES = {
    'bench': ('otp_seq_tb', ['benches/otp_array_model.sv', 'benches/otp_seq_tb.sv']),
    'reset': ('otp_seq_reset_tb', ['benches/otp_seq_reset_tb.sv']),
}

# Icarus cannot take the kit cells' edge paths with ifnone and says so for each cell.
# The cells run without their specify blocks (-gno-specify), so the message is dropped.
SORRY = re.compile(r'^\S+:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$')

FAIL = re.compile(r'^FAIL \d+\.\d{3} \w+: \S.*$')
UNKNOWN = re.compile(r'^UNKNOWN \d+\.\d{3} \w+: \S.*$')
BENCH_RESULT = re.compile(r'^RESULT failures=(\d+) checks=(\d+) model_failures=(\d+) model_checks=(\d+)$')
RESET_RESULT = re.compile(r'^RESULT reset_unknowns=(\d+) checks=(\d+)$')


class LogicError(Exception):
    pass


def parse(log, kind):
    """Count and lines of the failures that one run reports, from its whole output."""
    item, result = (FAIL, BENCH_RESULT) if kind == 'bench' else (UNKNOWN, RESET_RESULT)
    lines = [line for line in log.splitlines() if line.strip()]
    if not lines:
        raise LogicError('the %s run printed nothing' % kind)
    found = result.match(lines[-1])
    if not found:
        raise LogicError('the %s run did not reach its end, last line: %s' % (kind, lines[-1][:200]))
    items = lines[:-1]
    for line in items:
        if not item.match(line):
            raise LogicError('unparsed line in the %s run: %s' % (kind, line[:200]))
    count = int(found.group(1))
    checks = [int(value) for value in found.groups()[1::2]]
    if count != len(items):
        raise LogicError('the %s run reports %d failures and prints %d' % (kind, count, len(items)))
    if min(checks) == 0:
        raise LogicError('the %s run made no checks' % kind)
    return count, items


def stdcells():
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        raise LogicError('PDK_ROOT is not set')
    folder = os.path.join(pdk, 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell', 'verilog')
    files = [os.path.join(folder, name) for name in ('sg13g2_udp.v', 'sg13g2_stdcell.v')]
    for path in files:
        if not os.path.isfile(path):
            raise LogicError('no kit cell model %s' % path)
    return files


def compile_run(workdir, bench, design):
    """Compile one bench around one view of the sequencer and return its output."""
    top, sources = BENCHES[bench]
    source = os.path.join(ROOT, DESIGNS[design])
    if not os.path.isfile(source):
        raise LogicError('no %s, run make seq' % DESIGNS[design])
    image = os.path.join(workdir, 'logic_%s_%s.vvp' % (bench, design))
    if os.path.exists(image):
        os.remove(image)
    command = ['iverilog', '-g2012', '-gno-specify', '-s', top, '-o', image] + stdcells()
    command += [os.path.join(ROOT, path) for path in sources] + [source]
    built = subprocess.run(command, capture_output=True, text=True)
    messages = [line for line in (built.stdout + built.stderr).splitlines() if not SORRY.match(line)]
    if built.returncode != 0 or not os.path.isfile(image):
        raise LogicError('iverilog failed on the %s bench with the %s:\n%s'
                         % (bench, design, '\n'.join(messages[:20])))
    ran = subprocess.run(['vvp', '-n', image], capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, 'logic_%s_%s.log' % (bench, design)), 'w') as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError('vvp exited with %d on the %s bench with the %s' % (ran.returncode, bench, design))
    if ran.stderr.strip():
        raise LogicError('vvp wrote to stderr on the %s bench with the %s: %s'
                         % (bench, design, ran.stderr.strip().splitlines()[0][:200]))
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description='Sequencer bench and reset test in Icarus')
    parser.add_argument('--designs', default='rtl,gates', help='views of the sequencer to simulate')
    args = parser.parse_args(argv)
    workdir = os.environ.get('SIGNOFF_DIR')
    if not workdir:
        print('logicrun: SIGNOFF_DIR is not set', file=sys.stderr)
        return 2
    designs = args.designs.split(',')
    totals = {'bench': 0, 'reset': 0}
    try:
        for design in designs:
            if design not in DESIGNS:
                raise LogicError('unknown design %s' % design)
            for bench in ('bench', 'reset'):
                count, items = parse(compile_run(workdir, bench, design), bench)
                totals[bench] += count
                print('logicrun: %s run on the %s: %d' % (bench, design, count), file=sys.stderr)
                for line in items[:20]:
                    print('logicrun: %s %s' % (design, line), file=sys.stderr)
    except (LogicError, OSError) as error:
        print('logicrun: %s' % error, file=sys.stderr)
        return 1
    print('failures = %d' % totals['bench'])
    print('reset_unknowns = %d' % totals['reset'])
    return 0


if __name__ == '__main__':
    sys.exit(main())
