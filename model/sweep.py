import argparse
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import equations, tables  # noqa: E402

CORNERS = ['tt', 'ss_cold', 'ff_hot', 'sf_cold', 'fs_hot']
RESISTANCES = numpy.logspace(3, 6, 31)


def sweep(model):
    margin, log10_p = [], []
    for ohms in RESISTANCES:
        margin.append(1000 * min(equations.margins(model, ohms)))
        log10_p.append(equations.log10_error(model, ohms))
    return numpy.array(margin), numpy.array(log10_p)


def plot(results, path):
    import matplotlib
    matplotlib.use('Agg')
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner, (margin, log10_p, _) in results.items():
        upper.semilogx(RESISTANCES, margin, label=corner)
        lower.semilogx(RESISTANCES, numpy.maximum(log10_p, -40), label=corner)
    upper.axhline(200, color='grey', linestyle=':')
    lower.axhline(-9, color='grey', linestyle=':')
    upper.set_ylabel('DLINE margin (mV)')
    lower.set_ylabel('log10 error probability')
    lower.set_xlabel('fuse resistance (Ohm)')
    lower.set_ylim(-40, 1)
    upper.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, which='both', linewidth=0.3)
    figure.suptitle('hulotp read margin against fuse resistance (error model)', fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description='margin and error probability of the model against R')
    parser.add_argument('--runs', default='build/signoff/hulotp/spec/model/{corner}',
                        help='folder of the model bench results of a corner, {corner} for its name')
    parser.add_argument('--corners', nargs='+', default=CORNERS)
    parser.add_argument('--table', required=True)
    parser.add_argument('--plot', required=True)
    args = parser.parse_args(argv)
    results = {}
    try:
        for corner in args.corners:
            model = tables.read(os.path.join(args.runs.format(corner=corner), 'model_tables.json'))
            if model.corner != corner:
                raise tables.TableError('the tables for %s are those of %s' % (corner, model.corner))
            margin, log10_p = sweep(model)
            results[corner] = (margin, log10_p, equations.largest_resistance(model))
    except (tables.TableError, equations.ModelError) as error:
        print('sweep: %s' % error, file=sys.stderr)
        return 1

    lines = ['# Error model against fuse resistance, from the tables in %s' % args.runs,
             '# margin_mv is the smaller DLINE distance from the trip point, log10_p the worse bit',
             '%-10s' % 'r_kohm' + ''.join('%18s%18s' % (c + '_mv', c + '_log10p') for c in results)]
    for index, ohms in enumerate(RESISTANCES):
        lines.append('%-10.4g' % (ohms / 1000) + ''.join('%18.1f%18.4g' % (margin[index], log10_p[index] + 0.0)
                                                          for margin, log10_p, _ in results.values()))
    lines.append('%-10s' % 'r_max_kohm' + ''.join('%18.4g%18s' % (r_max / 1000, '') for _, _, r_max in results.values()))
    os.makedirs(os.path.dirname(os.path.abspath(args.table)), exist_ok=True)
    with open(args.table, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    plot(results, args.plot)
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
