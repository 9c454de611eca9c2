#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, 'build', 'flow')
FLOW = ('ihp-sg13g2', 'otp_seq', 'base')
SDC = os.path.join(ROOT, 'flow', 'otp_seq.sdc')
LIBERTY = {
    'slow': 'sg13g2_stdcell_slow_1p08V_125C.lib',
    'fast': 'sg13g2_stdcell_fast_1p32V_m40C.lib',
}

GROUP_ROW = re.compile(r'^(\S.*?)\s+(-?\d+(?:\.\d+)?)$')
VIOLATIONS = re.compile(r'Number of violations = (\d+)\.')
DERATE = re.compile(r'^set_timing_derate\s+(.*)$')
UNANNOTATED = re.compile(r'^Found (\d+) unannotated drivers\.$')

# One session for each corner, on the routed block with its parasitics
SESSION = '''read_liberty {liberty}
read_verilog {verilog}
link_design otp_seq
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
puts "== parasitics"
report_parasitic_annotation -report_unannotated
puts "== setup"
report_checks -path_delay max -format slack_only -digits 3
puts "== hold"
report_checks -path_delay min -format slack_only -digits 3
puts "== end"
write_sdc -no_timestamp {applied}
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
'''


class FlowError(Exception):
    pass


def section(report, name):
    """The lines of one marked section of a timing report."""
    text = report.split('== %s\n' % name, 1)
    if len(text) != 2:
        raise FlowError('the report has no %s section' % name)
    body = text[1].split('\n== ', 1)
    if len(body) != 2:
        raise FlowError('the %s section of the report is not closed' % name)
    return body[0].splitlines()


def worst_slack(lines):
    """The least slack over the path groups of a slack_only report."""
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ['Group', 'Slack'] or set(rows[1]) != {'-'}:
        raise FlowError('no table of path groups with their slack')
    slacks = []
    for row in rows[2:]:
        match = GROUP_ROW.match(row)
        if not match:
            raise FlowError('unparsed line in the slack table: %s' % row)
        slacks.append(float(match.group(2)))
    return min(slacks)


def unannotated(lines, verilog):
    """Driver pins without parasitics that drive a net. The tree's dummy loads drive none."""
    rows = [line.strip() for line in lines if line.strip()]
    match = UNANNOTATED.match(rows[0]) if rows else None
    if not match:
        raise FlowError('no count of unannotated drivers')
    pins = rows[1:1 + int(match.group(1))]
    if len(pins) != int(match.group(1)) or not all(re.fullmatch(r'\S+/\w+', pin) for pin in pins):
        raise FlowError('the unannotated drivers are not listed')
    driving = []
    for pin in pins:
        instance, port = pin.rsplit('/', 1)
        cell = re.search(r'^\s*\w+\s+%s\s*\((.*?)\);' % re.escape(instance), verilog, re.S | re.M)
        if not cell:
            raise FlowError('%s is not in the netlist' % instance)
        if re.search(r'\.%s\s*\(\s*\S' % port, cell.group(1)):
            driving.append(pin)
    return driving


def derate_pct(sdc):
    """The least on-chip variation derate, early or late, in the constraints that the session applied."""
    early, late = [], []
    for line in sdc.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        values = [word for word in words if re.fullmatch(r'\d+(?:\.\d+)?', word)]
        if len(values) != 1:
            raise FlowError('unparsed derate: %s' % line.strip())
        factor = float(values[0])
        if '-early' in words:
            early.append((1 - factor) * 100)
        elif '-late' in words:
            late.append((factor - 1) * 100)
        else:
            raise FlowError('derate without -early or -late: %s' % line.strip())
    if not early or not late:
        raise FlowError('the session applied no %s derate' % ('early' if not early else 'late'))
    return round(min(early + late), 6)


def route_violations(log, report):
    """The detailed router's last violation count, which its own DRC report must agree with."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError('the routing log has no violation count')
    listed = len(re.findall(r'^\s*violation type:', report, re.M))
    if listed != int(counts[-1]):
        raise FlowError('the router counted %s violations and its report lists %d' % (counts[-1], listed))
    return int(counts[-1])


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError('cannot read %s: %s' % (path, error.strerror))


def corner(name, results, work):
    """Worst setup and hold slack at one corner, and the derate that its session applied."""
    liberty = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.ref', 'sg13g2_stdcell', 'lib', LIBERTY[name])
    paths = {
        'liberty': liberty,
        'verilog': os.path.join(results, '6_final.v'),
        'spef': os.path.join(results, '6_final.spef'),
        'sdc': SDC,
    }
    for path in paths.values():
        read(path)
    applied = os.path.join(work, 'applied_%s.sdc' % name)
    if os.path.exists(applied):
        os.remove(applied)
    script = os.path.join(work, 'sta_%s.tcl' % name)
    with open(script, 'w') as handle:
        handle.write(SESSION.format(applied=applied, **paths))
    log = os.path.join(work, 'sta_%s.log' % name)
    with open(log, 'w') as handle:
        status = subprocess.run(['sta', '-no_init', '-no_splash', '-exit', script], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    report = read(log)
    if status != 0:
        raise FlowError('sta stopped at the %s corner (exit %d), see %s' % (name, status, log))
    if re.search(r'^(Error|\[ERROR)', report, re.M):
        raise FlowError('sta reported an error at the %s corner, see %s' % (name, log))
    driving = unannotated(section(report, 'parasitics'), read(paths['verilog']))
    if driving:
        raise FlowError('no parasitics on the nets of %s at the %s corner' % (' '.join(driving), name))
    return worst_slack(section(report, 'setup')), worst_slack(section(report, 'hold')), derate_pct(read(applied))


def main():
    parser = argparse.ArgumentParser(description="Slack and routing violations of the routed sequencer.")
    parser.add_argument('--run', default=RUN, help="the flow's work folder")
    parser.add_argument('--work', default=os.environ.get('SIGNOFF_DIR', '.'))
    args = parser.parse_args()
    results = os.path.join(args.run, 'results', *FLOW)
    try:
        figures = {}
        derates = []
        for name in ('slow', 'fast'):
            setup, hold, derate = corner(name, results, args.work)
            figures['setup_slack_%s_ns' % name] = setup
            figures['hold_slack_%s_ns' % name] = hold
            derates.append(derate)
        figures['derate_pct'] = min(derates)
        figures['route_violations'] = route_violations(
            read(os.path.join(args.run, 'logs', *FLOW, '5_2_route.log')),
            read(os.path.join(args.run, 'reports', *FLOW, '5_route_drc.rpt')))
    except FlowError as error:
        print('flowsta: %s' % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print('%s = %g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main())
