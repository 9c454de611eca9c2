#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'tools'))
import rawfile  # noqa: E402

SPEC = os.path.join(ROOT, 'build', 'signoff', 'hulotp', 'spec')
PROGRAM_RUN = os.path.join(SPEC, 'program', 'tt_vppe_3.46', 'program.raw')
READ_RUN = os.path.join(SPEC, 'model', 'tt', 'model_read.txt')

# PROGRAM PLOT
# Row 5 of the program pattern, column 7, is the one intact cell of the operation and is
# blown on SLB (data 01). Row 0 of the same column stands for the rows that float.
ROW, COLUMN, OTHER_ROW = 5, 7, 0


def vector(vectors, name):
    if name not in vectors:
        raise SystemExit('plots: the run saved no %s' % name)
    return vectors[name]


def program(raw, out):
    vectors = rawfile.read(raw)
    time = vector(vectors, 'time') * 1e6
    node = 'v(xdut.xcol%d.xr%d_node)' % (COLUMN, ROW)
    floating = 'v(xdut.xcol%d.xr%d_node)' % (COLUMN, OTHER_ROW)
    slb = vector(vectors, 'v(xdut.slb%d)' % COLUMN)

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(time, vector(vectors, 'v(xdut.vpp)'), label='VPP')
    axes[0].plot(time, vector(vectors, 'v(xdut.vi)'), label='VI')
    axes[0].plot(time, vector(vectors, 'v(busy)'), label='BUSY')
    axes[1].plot(time, vector(vectors, 'v(xdut.wl%d)' % ROW), label='WL%d (selected)' % ROW)
    axes[1].plot(time, vector(vectors, 'v(xdut.wl%d)' % OTHER_ROW), label='WL%d' % OTHER_ROW)
    axes[2].plot(time, slb, label='SLB%d (data type)' % COLUMN)
    axes[2].plot(time, vector(vectors, 'v(xdut.slg%d)' % COLUMN), label='SLG%d' % COLUMN)
    axes[2].plot(time, vector(vectors, 'v(xdut.bl%d)' % COLUMN), label='BL%d' % COLUMN)
    axes[3].plot(time, slb - vector(vectors, node), label='selected fuse')
    axes[3].plot(time, slb - vector(vectors, floating), label='row %d, same SL' % OTHER_ROW)
    axes[3].axhline(3.0, color='grey', linestyle=':', linewidth=0.8)
    axes[3].axhline(1.8, color='grey', linestyle=':', linewidth=0.8)
    for axis in axes:
        axis.set_ylabel('V')
        axis.legend(loc='upper right', fontsize=7)
        axis.grid(alpha=0.3)
    axes[3].set_xlabel('time (us)')
    figure.suptitle('Program of row %d, column %d blown on SLB (tt, VPPE 3.46 V)' % (ROW, COLUMN), fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)


# READ PLOT
# The model bench's transistor read on the extracted column: a 0 on row 0 from edge 0 and
# a 1 on row 1 from edge 6, both at A0=1.
READ_VECTORS = [('v(bl)', 'BL'), ('v(xcol.dline)', 'DLINE'), ('v(saenb)', 'SAENB'), ('v(wl0)', 'WL0'),
                ('v(wl1)', 'WL1'), ('v(dout)', 'DOUT')]


def read_columns(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if not names or names[0] != 'time' or data.shape[1] != len(names):
        raise SystemExit('plots: %s has no header of time and %d vectors' % (path, data.shape[1]))
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names)}


def read(path, out):
    time, vectors = read_columns(path)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for name, label in READ_VECTORS:
        if name not in vectors:
            raise SystemExit('plots: %s holds no %s' % (path, name))
        axis = axes[0] if label in ('BL', 'DLINE') else axes[1]
        axis.plot(time * 1e9, vectors[name], label=label)
    for axis in axes:
        axis.set_ylabel('V')
        axis.grid(alpha=0.3)
        axis.legend(loc='lower left', fontsize=7)
    axes[1].set_xlabel('time (ns)')
    figure.suptitle('A 0 on row 0, then a 1 on row 1, at A0=1 on the extracted column (tt)', fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)


def main(argv=None):
    parser = argparse.ArgumentParser(description='datasheet waveforms from a sign-off run')
    parser.add_argument('--program', default=PROGRAM_RUN)
    parser.add_argument('--read', default=READ_RUN)
    parser.add_argument('--out', default=os.path.join(ROOT, 'doc'))
    args = parser.parse_args(argv)
    program(args.program, os.path.join(args.out, 'program.png'))
    read(args.read, os.path.join(args.out, 'read.png'))
    return 0


if __name__ == '__main__':
    sys.exit(main())
