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
# wrdata writes a time column before every vector.
READ_VECTORS = ['bl', 'dline', 'saenb', 'dout']


def read_columns(path, names):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SystemExit('plots: %s has %d columns, expected %d' % (path, data.shape[1], 2 * len(names)))
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read(path, out, names):
    time, vectors = read_columns(path, names)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for name in READ_VECTORS:
        axis.plot(time * 1e9, vectors[name], label=name.upper())
    axis.set_xlabel('time (ns)')
    axis.set_ylabel('V')
    axis.grid(alpha=0.3)
    axis.legend(loc='lower left', fontsize=7)
    axis.set_title('A 0 read, then a 1 read, on the extracted column (tt)', fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)


def main(argv=None):
    parser = argparse.ArgumentParser(description='datasheet waveforms from a sign-off run')
    parser.add_argument('--program', default=PROGRAM_RUN)
    parser.add_argument('--read', default=READ_RUN)
    parser.add_argument('--read-names', default=','.join(READ_VECTORS))
    parser.add_argument('--out', default=os.path.join(ROOT, 'doc'))
    args = parser.parse_args(argv)
    program(args.program, os.path.join(args.out, 'program.png'))
    read(args.read, os.path.join(args.out, 'read.png'), args.read_names.split(','))
    return 0


if __name__ == '__main__':
    sys.exit(main())
