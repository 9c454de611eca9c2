import argparse
import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, 'tools'))
import margin  # noqa: E402
import pattern  # noqa: E402
from model import cuts, equations, tables  # noqa: E402

FUSE_OHMS = 10e3
STRETCH_OHMS = 30e3
COPIES = 32
SEED = 11
STEP = 0.02             # grid of the I-V tables in volts
CAP_POINTS = 7          # bias points of the line capacitances
TRIP_WINDOW = 0.1       # mismatch sweep around the nominal trip
LINE_BEFORE_SENSE = 0.2e-9      # bias levels are taken just before SAENB falls
WAVES = ['v(BL)', 'v(xcol.dline)', 'v(saenb)', 'v(WL0)', 'v(WL1)', 'v(dout)']
BOLTZMANN = 1.380649e-23

# The cuts hold stacks whose devices are all off at the cold corners, and their middle nodes
# float. A 1 TOhm shunt on every node, as in the whole-macro benches, keeps the operating point
# out of its transient fallback.
SHUNT = '.option rshunt=1e12'


class BenchError(Exception):
    pass


def run(workdir, name, text):
    path = os.path.join(workdir, name + '.sp')
    with open(path, 'w') as handle:
        handle.write(text)
    result = subprocess.run(['ngspice', '-b', path], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + '.log'), 'w') as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r'\berror\b', log, re.IGNORECASE):
        raise BenchError('ngspice failed on %s.sp, see %s.log' % (name, name))
    return result.stdout


def echoed(log, key):
    """Values echoed as 'key NAME = VALUE'."""
    values = {}
    for line in log.splitlines():
        match = re.match(r'^%s (\S+) = (\S+)$' % key, line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError('ngspice printed %s for %s %s' % (match.group(2), key, match.group(1)))
            if not math.isfinite(value):
                raise BenchError('ngspice printed %s for %s %s' % (match.group(2), key, match.group(1)))
            values[match.group(1)] = value
    return values


def columns(path):
    """A wrdata file with one scale column and a header of vector names."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError('cannot read %s: %s' % (path, error))
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError('%s holds %s values under %d names' % (path, data.shape, len(names)))
    return {name: data[:, index] for index, name in enumerate(names)}


def slug(vector):
    return 'l_' + re.sub(r'[^a-z0-9]', '_', vector.lower())


# TRANSISTOR READ
# The margin deck, with the drivers from the netlist that signoff hands over. Its read also
# gives the bias levels and edge times that the block simulations and the model take.
class Read:
    def __init__(self, header, netlist, text, array, path, vdd):
        self.vdd = vdd
        ports = {cell: margin.ports_of(text, cell) for cell in margin.DRIVERS}
        plain = margin.deck(header, netlist, [], array, ports, vdd)
        found = re.search(r'^xcol (.*) hulotp_col0$', plain, re.MULTILINE)
        if not found:
            raise BenchError('the margin deck has no column instance')
        self.column_nets = dict(zip([p.lower() for p in path.column_ports], found.group(1).split()))
        self.driver_nets = {port.lower(): margin.COLDRV[port.upper()] for port in path.driver_ports}
        internal = sorted({pattern.base(net) for element in path.driver for net in element.nets}
                          - set(self.driver_nets) - {'0', 'gnd'})
        vectors = sorted({net for net in list(self.column_nets.values()) + list(self.driver_nets.values())
                          if net != '0'} | {'xcd.' + net for net in internal})
        self.vectors = vectors
        half = '%.6g' % (vdd / 2)
        start = margin.PERIOD + margin.CLOCK_TO_Q
        self.start = start
        probes = ['v(%s)' % vector for vector in vectors] + ['v(BL)', 'v(WL1)']
        lines = ['meas tran t_sense when v(saenb)=%s fall=1' % half,
                 'meas tran t_wl when v(WL0)=%s rise=1' % half,
                 'meas tran v_bl_start find v(BL) at=%.6g' % start,
                 'meas tran v_dl_start find v(xcol.dline) at=%.6g' % start,
                 'let t_level = t_sense - %g' % LINE_BEFORE_SENSE]
        for index, vector in enumerate(vectors):
            lines.append('meas tran level%d find v(%s) at=$&t_level' % (index, vector))
            lines.append('echo "level %s = $&level%d"' % (vector, index))
        lines += ['echo "time t_sense = $&t_sense"', 'echo "time t_wl = $&t_wl"',
                  'echo "time v_bl_start = $&v_bl_start"', 'echo "time v_dl_start = $&v_dl_start"',
                  'set wr_singlescale', 'set wr_vecnames',
                  'wrdata model_read.txt %s' % ' '.join(WAVES)]
        self.text = margin.deck(header, netlist, [], array, ports, vdd, probes=probes, after_read=lines)

    def run(self, workdir):
        log = run(workdir, 'model_read', self.text)
        try:
            self.figures = margin.figures(log, self.vdd)
        except RuntimeError as error:
            raise BenchError('transistor read: %s' % error)
        self.levels = echoed(log, 'level')
        self.times = echoed(log, 'time')
        missing = [v for v in self.vectors if v not in self.levels]
        missing += [t for t in ('t_sense', 't_wl', 'v_bl_start', 'v_dl_start') if t not in self.times]
        if missing:
            raise BenchError('the transistor read printed no %s' % ', '.join(missing))
        if not os.path.exists(os.path.join(workdir, 'model_read.txt')):
            raise BenchError('the transistor read wrote no waveform')

    def column_net(self, port):
        return slug(self.column_nets[port]) if self.column_nets[port] != '0' else '0'

    def driver_net(self, port):
        return slug(self.driver_nets[port]) if self.driver_nets[port] != '0' else '0'

    def sources(self, nets, override=None):
        """DC sources on the level nets, at the levels of the 0 read."""
        override = override or {}
        lines = []
        by_slug = {slug(vector): vector for vector in self.vectors}
        for net in sorted(set(nets)):
            if net == '0':
                continue
            value = override.get(net, self.levels[by_slug[net]])
            lines.append('v%s %s 0 dc %.6g' % (net, net, value))
        return lines


def level_map(read, ports, which):
    mapping = {}
    for port in ports:
        mapping[port.lower()] = read.column_net(port.lower()) if which == 'column' else read.driver_net(port.lower())
    return mapping


# BLOCK TABLES
def blocks_deck(header, read, path):
    top = max(read.levels['BL'], read.levels['VPP'], read.vdd) + 0.1
    top = STEP * math.ceil(top / STEP)
    column = level_map(read, path.column_ports, 'column')
    driver = level_map(read, path.driver_ports, 'driver')
    lines = ['hulotp model blocks, I-V tables of the read path', '.include %s' % header,
             '.param rfuse=%g' % FUSE_OHMS, SHUNT, '']
    used = []

    def part(title, elements, nets, prefix):
        used.extend(net for net in nets.values())
        lines.extend(['* ' + title] + cuts.emit(elements, nets, prefix) + [''])

    part('ACCESS', [path.access], dict(column, bl='a_bl', **{path.node: 'a_node'}), 'a_')
    part('ISOLATION', [path.iso], dict(column, bl='i_bl', dline='i_dl'), 'i_')
    part('SL PULL-DOWN', path.pulldown(), dict(driver, slg='s_sl'), 's_')
    part('LOAD', path.load(), dict(column, dline='d_dl'), 'd_')
    part('LEAKAGE', path.leak(), dict(column, bl='k_bl'), 'k_')
    part('LEAKAGE OF THE DRIVER', path.bl_driver(), dict(driver, bl='k_bl'), 'kd_')
    swept = ['a_bl', 'a_node', 'i_bl', 'i_dl', 's_sl', 'd_dl', 'k_bl']
    lines += ['v%s %s 0 dc 0' % (net, net) for net in swept]
    lines += read.sources(net for net in used if net not in swept)
    sweep = '0 %.6g %g' % (top, STEP)
    lines += ['', '.control', 'set wr_singlescale', 'set wr_vecnames',
              'dc va_bl %s va_node %s' % (sweep, sweep),
              'wrdata model_access.txt v(a_bl) v(a_node) i(va_bl)',
              'dc vi_dl %s vi_bl %s' % (sweep, sweep),
              'wrdata model_iso.txt v(i_dl) v(i_bl) i(vi_dl)',
              'dc vs_sl %s' % sweep, 'wrdata model_pulldown.txt v(s_sl) i(vs_sl)',
              'dc vd_dl %s' % sweep, 'wrdata model_load.txt v(d_dl) i(vd_dl)',
              'dc vk_bl %s' % sweep, 'wrdata model_leak.txt v(k_bl) i(vk_bl)',
              '.endc', '.end']
    return '\n'.join(lines) + '\n'


def grid(data, x, y, current, sign):
    xs, ys = numpy.unique(numpy.round(data[x], 6)), numpy.unique(numpy.round(data[y], 6))
    if len(xs) * len(ys) != len(data[current]):
        raise BenchError('a 2-D sweep gave %d points on a grid of %d by %d' % (len(data[current]), len(xs), len(ys)))
    values = numpy.full((len(xs), len(ys)), numpy.nan)
    values[numpy.searchsorted(xs, numpy.round(data[x], 6)), numpy.searchsorted(ys, numpy.round(data[y], 6))] \
        = sign * data[current]
    return (xs, ys), values


def curve(data, x, current, sign):
    order = numpy.argsort(data[x])
    return (data[x][order],), sign * data[current][order]


# LINE CAPACITANCE, TRIP POINT AND NOISE
def column_deck(header, netlist, read, path):
    column = level_map(read, path.column_ports, 'column')
    driver = level_map(read, path.driver_ports, 'driver')
    for line in ('bl', 'slg', 'slb', 'sla'):
        column[line] = driver[line] = 'n_' + line
    column['dline'], column['dout'] = 'n_dl', 'n_dout'
    nets = [driver[p.lower()] for p in path.driver_ports]
    lines = ['hulotp model column, line capacitances, trip point and noise', '.include %s' % header,
             '.include %s' % netlist, '.param rfuse=%g' % FUSE_OHMS, SHUNT, '', '* COLUMN']
    lines += cuts.emit(path.column, column, 'c_')
    lines += ['', '* COLUMN DRIVER', 'xcd %s otp_coldrv' % ' '.join(nets), 'cdout n_dout 0 10f', '']
    used = [net for net in list(column.values()) + nets if not net.startswith('n_')]
    lines += read.sources(used)
    saenb = column['saenb']
    vdd, half = read.vdd, read.vdd / 2
    levels = numpy.linspace(0.0, vdd, CAP_POINTS)
    lines += ['vn_bl n_bl 0 dc %.6g ac 0' % vdd, 'vn_dl n_dl 0 dc %.6g ac 0' % vdd, '',
              '.control', 'set wr_singlescale', 'set wr_vecnames']
    for index, level in enumerate(levels):
        lines += ['alter vn_bl dc = %.6g' % level, 'alter vn_dl dc = %.6g' % vdd,
                  'alter vn_bl acmag = 1', 'alter vn_dl acmag = 0', 'ac lin 1 1e6 1e6',
                  'let c = -imag(i(vn_bl))/(2*pi*1e6)', 'echo "cap bl%d = $&c"' % index,
                  'alter vn_bl dc = 0', 'alter vn_dl dc = %.6g' % level,
                  'alter vn_bl acmag = 0', 'alter vn_dl acmag = 1', 'ac lin 1 1e6 1e6',
                  'let c = -imag(i(vn_dl))/(2*pi*1e6)', 'echo "cap dl%d = $&c"' % index]
    lines += ['alter vn_dl acmag = 0', 'alter vn_bl dc = %.6g' % vdd,
              'alter v%s dc = 0' % saenb,
              'dc vn_dl 0 %.6g 0.002' % vdd,
              'meas dc trip when v(n_dout)=%.6g rise=1' % half,
              'echo "sense trip = $&trip"',
              'alter vn_dl dc = $&trip', 'alter vn_dl acmag = 1',
              'ac lin 1 1e3 1e3', 'let gain = abs(v(c_saout))', 'echo "sense gain = $&gain"',
              'noise v(c_saout) vn_dl dec 20 1e3 1e11',
              'echo "sense onoise = $&onoise_total"',
              '.endc', '.end']
    return '\n'.join(lines) + '\n', levels


# MISMATCH
def mismatch_header(header):
    """The corner's header with the kit's mismatch sections of the MOS models and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    lines, swapped, seeded = [], 0, False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == '.lib' and re.search(r'cornerMOS(lv|hv)\.lib$', words[1]):
            if not re.fullmatch(r'mos_(tt|ss|ff|sf|fs)', words[2]):
                raise BenchError('unexpected MOS section %s in the header' % words[2])
            line = '.lib %s %s_mismatch' % (words[1], words[2])
            swapped += 1
        elif line.lower().startswith('.option seed'):
            line, seeded = '.option seed=%d' % SEED, True
        lines.append(line)
    if swapped != 2:
        raise BenchError('the header loads %d MOS corner sections, expected 2' % swapped)
    if not seeded:
        lines.append('.option seed=%d' % SEED)
    return '\n'.join(lines) + '\n'


def mismatch_deck(mismatch_header_path, read, path, trip):
    column = level_map(read, path.column_ports, 'column')
    driver = level_map(read, path.driver_ports, 'driver')
    saenb = column['saenb']
    lines = ['hulotp model mismatch, %d sense amplifiers, cell paths and loads' % COPIES,
             '.include %s' % mismatch_header_path, '.param rfuse=%g' % FUSE_OHMS, SHUNT, '']
    used = []
    sense, pulldown, load = path.sense(), path.pulldown(), path.load()
    for copy in range(COPIES):
        nets = dict(column, dline='m_dl', dout='m%d_dout' % copy, saenb='m_saenb')
        lines += cuts.emit(sense, nets, 'm%d_' % copy) + ['cm%d_dout m%d_dout 0 10f' % (copy, copy)]
        nets = dict(column, dline='p%d_dl' % copy, slg='p%d_sl' % copy, bl='p%d_bl' % copy)
        lines += cuts.emit([path.iso, path.access, path.fuse], nets, 'p%d_' % copy)
        lines += cuts.emit(pulldown, dict(driver, slg='p%d_sl' % copy), 'q%d_' % copy)
        lines += ['vp%d_dl p%d_dl 0 dc %.6g' % (copy, copy, trip)]
        lines += cuts.emit(load, dict(column, dline='d%d_dl' % copy), 'd%d_' % copy)
        lines += ['vd%d_dl d%d_dl 0 dc %.6g' % (copy, copy, trip), '']
    needed = {word.lower() for line in lines for word in line.split()[1:]}
    lines += read.sources(net for net in needed if net.startswith('l_') and net != saenb)
    lines += ['vm_saenb m_saenb 0 dc 0', 'vm_dl m_dl 0 dc %.6g' % trip, '', '.control', 'op']
    for copy in range(COPIES):
        lines += ['let current = i(vp%d_dl)' % copy, 'echo "path %d = $&current"' % copy,
                  'let current = i(vd%d_dl)' % copy, 'echo "load %d = $&current"' % copy]
    lines += ['dc vm_dl %.6g %.6g 0.002' % (trip - TRIP_WINDOW, trip + TRIP_WINDOW)]
    for copy in range(COPIES):
        lines += ['meas dc trip%d when v(m%d_dout)=%.6g rise=1' % (copy, copy, read.vdd / 2),
                  'echo "trip %d = $&trip%d"' % (copy, copy)]
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def spread(values, what):
    values = numpy.asarray(list(values), dtype=float)
    if len(values) != COPIES:
        raise BenchError('%d of %d copies printed their %s' % (len(values), COPIES, what))
    sigma = float(numpy.std(values, ddof=1))
    if not sigma > 0:
        raise BenchError('the %s of %d copies has a sigma of 0, so the mismatch sections did not load'
                         % (what, COPIES))
    return sigma, float(numpy.mean(values))


# BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(description='error model of the read: tables, model and transistors')
    parser.add_argument('--pattern', required=True, help='fuse pattern, column 0 is read')
    args = parser.parse_args(argv)
    try:
        workdir = os.environ['SIGNOFF_DIR']
        header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
        vdd = float(os.environ['SIGNOFF_VDD'])
        corner = os.environ.get('SIGNOFF_CORNER', 'unknown')
    except KeyError as error:
        print('model: %s is not set' % error, file=sys.stderr)
        return 1
    try:
        result = bench(args.pattern, workdir, header, netlist, vdd, corner)
    except (OSError, BenchError, pattern.PatternError, margin.MarginError, tables.TableError,
            equations.ModelError) as error:
        print('model: %s' % error, file=sys.stderr)
        return 1
    for name, value in result:
        print('%s = %s' % (name, value))
    print('model: noise_mv is an estimate from .noise at the trip point and kT/C of DLINE, since '
          'the devices are silent in transient', file=sys.stderr)
    return 0


def bench(pattern_path, workdir, header, netlist, vdd, corner):
    fuses = pattern.read_pattern(pattern_path)
    if fuses[margin.ZERO_ROW][0][0] == '1' or fuses[margin.ONE_ROW][0][0] == '0':
        raise pattern.PatternError('column 0 must read 0 in row %d and 1 in row %d at A0=1'
                                   % (margin.ZERO_ROW, margin.ONE_ROW))
    with open(netlist) as handle:
        text = handle.read()
    path = cuts.ReadPath(text, fuses)
    array = os.path.join(workdir, 'model_array.spice')
    with open(array, 'w') as handle:
        handle.write(pattern.generate(text, fuses, 'hulotp', '10k'))

    # transistors
    read = Read(header, netlist, text, array, path, vdd)
    read.run(workdir)

    # I-V tables
    run(workdir, 'model_blocks', blocks_deck(header, read, path))
    data = {name: columns(os.path.join(workdir, 'model_%s.txt' % name))
            for name in ('access', 'iso', 'pulldown', 'load', 'leak')}
    curves = {
        'i_access': grid(data['access'], 'v(a_bl)', 'v(a_node)', 'i(va_bl)', -1),
        'i_iso': grid(data['iso'], 'v(i_dl)', 'v(i_bl)', 'i(vi_dl)', -1),
        'i_pulldown': curve(data['pulldown'], 'v(s_sl)', 'i(vs_sl)', -1),
        'i_load': curve(data['load'], 'v(d_dl)', 'i(vd_dl)', 1),
        'i_leak': curve(data['leak'], 'v(k_bl)', 'i(vk_bl)', -1),
    }

    # capacitances, trip and noise
    deck, levels = column_deck(header, netlist, read, path)
    log = run(workdir, 'model_column', deck)
    caps, sense = echoed(log, 'cap'), echoed(log, 'sense')
    for index in range(len(levels)):
        for line in ('bl', 'dl'):
            if '%s%d' % (line, index) not in caps:
                raise BenchError('the column deck printed no capacitance %s%d' % (line, index))
    curves['c_bl'] = ((levels,), [caps['bl%d' % i] for i in range(len(levels))])
    curves['c_dl'] = ((levels,), [caps['dl%d' % i] for i in range(len(levels))])
    for name in ('trip', 'gain', 'onoise'):
        if name not in sense:
            raise BenchError('the column deck printed no %s' % name)
    if not sense['gain'] > 1:
        raise BenchError('the sense amplifier has a gain of %g at its trip point' % sense['gain'])
    temp = float(os.environ.get('SIGNOFF_TEMP', '25'))
    c_dl = float(numpy.interp(sense['trip'], levels, curves['c_dl'][1]))
    noise = math.hypot(sense['onoise'] / sense['gain'], math.sqrt(BOLTZMANN * (temp + 273.15) / c_dl))

    # mismatch
    mismatch = os.path.join(workdir, 'model_mismatch_header.spice')
    with open(mismatch, 'w') as handle:
        handle.write(mismatch_header(header))
    log = run(workdir, 'model_mismatch', mismatch_deck(mismatch, read, path, sense['trip']))
    trip_sigma, _ = spread(echoed(log, 'trip').values(), 'trip point')
    path_sigma, path_mean = spread(echoed(log, 'path').values(), 'cell path current')
    load_sigma, load_mean = spread(echoed(log, 'load').values(), 'load current')

    scalars = {'vdd': vdd, 'trip': sense['trip'], 't_start': read.start, 't_wl': read.times['t_wl'],
               't_sense': read.times['t_sense'], 'v_bl_start': read.times['v_bl_start'],
               'v_dl_start': read.times['v_dl_start'], 'trip_sigma': trip_sigma,
               'path_sigma_rel': abs(path_sigma / path_mean), 'load_sigma_rel': abs(load_sigma / load_mean),
               'noise': noise}
    table_path = os.path.join(workdir, 'model_tables.json')
    tables.write(table_path, corner, scalars, curves)

    # model
    model = tables.read(table_path)
    zero, one = equations.margins(model, FUSE_OHMS)
    model_mv = 1000 * min(zero, one)
    transistor_mv = read.figures['dline_margin_mv']
    if transistor_mv == 0:
        raise BenchError('the transistor margin is 0, so no agreement can be taken')
    sigma_zero, sigma_one = equations.level_sigmas(model, FUSE_OHMS)
    log10_30k = equations.log10_error(model, STRETCH_OHMS)
    r_max = equations.largest_resistance(model)
    return [('agree_pct', '%.4g' % (100 * abs(model_mv - transistor_mv) / abs(transistor_mv))),
            ('model_margin_mv', '%.4g' % model_mv),
            ('transistor_margin_mv', '%.4g' % transistor_mv),
            ('model_dline0_mv', '%.4g' % (1000 * (model.trip - zero))),
            ('model_dline1_mv', '%.4g' % (1000 * (model.trip + one))),
            ('transistor_dline0_mv', '%.4g' % read.figures['dline0_mv']),
            ('transistor_dline1_mv', '%.4g' % read.figures['dline1_mv']),
            ('model_trip_mv', '%.4g' % (1000 * model.trip)),
            ('transistor_trip_mv', '%.4g' % read.figures['trip_mv']),
            ('trip_sigma_mv', '%.4g' % (1000 * trip_sigma)),
            ('dline_sigma_mv', '%.4g' % (1000 * max(sigma_zero, sigma_one))),
            ('noise_mv', '%.4g' % (1000 * noise)),
            ('p_error_30k', '%.4g' % (10 ** log10_30k)),
            ('log10_p_error_30k', '%.4g' % (log10_30k + 0.0)),
            ('r_max_kohm', '%.4g' % (r_max / 1000))]


if __name__ == '__main__':
    sys.exit(main())
