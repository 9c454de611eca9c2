#!/usr/bin/env python3
import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flatten  # noqa: E402
import progcheck  # noqa: E402
import rawfile  # noqa: E402
import savelist  # noqa: E402
import stim  # noqa: E402

KIT = 'sg13g2_'


class PairError(Exception):
    pass


def kit_cell(subckts, top, path):
    """The kit cell that holds the device at path, or '-' for one of our own cells."""
    cell, model = '-', top
    for name in path.split('.')[1:-1]:
        model = next(child for element, _, child in subckts[model][1] if element == name)
        if model.startswith(KIT):
            cell = model
    return cell


def lv_devices(subckts, top, instance, nets):
    """sg13_lv devices under an instance as (path, kit cell or '-', terminal nets), antifuses left out."""
    return [(path, kit_cell(subckts, top, path), local)
            for path, model, local in flatten.flatten(subckts, top, instance, nets)
            if model.startswith('sg13_lv_') and not savelist.FUSE.match(path)]


def deck_texts(deck_path):
    """The deck's own cards and every file it includes, in that order."""
    with open(deck_path) as handle:
        lines = handle.read().splitlines()
    texts = ['\n'.join(lines[1:])]
    for line in lines[1:]:
        words = line.split(None, 1)
        if words and words[0].lower() == '.include':
            with open(words[1].strip().strip('"')) as handle:
                texts.append(handle.read())
    return texts


def listing(vectors, devices, start, stop, level):
    """Held voltage, cell, path and worst pair of each device above level, highest first."""
    time = vectors['time']
    held = {}
    rows = []
    for path, cell, nets in devices:
        worst = None
        for pair in progcheck.terminal_pairs(nets):
            if pair not in held:
                held[pair] = progcheck.pair_max(vectors, time, pair[0], pair[1], start, stop)[0]
            if worst is None or held[pair] > held[worst]:
                worst = pair
        if worst is not None and held[worst] > level:
            rows.append((held[worst], cell, path, worst))
    rows.sort(key=lambda row: (-row[0], row[2]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description='sg13_lv devices of a program run above a voltage')
    parser.add_argument('--deck', required=True, help='the deck that the run simulated')
    parser.add_argument('--raw', required=True)
    parser.add_argument('--sequence', required=True)
    parser.add_argument('--level', required=True, type=float, help='volts')
    args = parser.parse_args(argv)
    try:
        texts = deck_texts(args.deck)
        nets = savelist.harness_nets(texts[0])
        subckts = flatten.parse(texts)
        devices = lv_devices(subckts, 'hulotp', 'xdut', nets)
        if not devices:
            raise PairError('the deck holds no sg13_lv device')
        plan = stim.schedule(args.sequence)
        if len(plan.programs) != 1:
            raise PairError('the sequence must hold exactly one program operation')
        edge, _, _, end = plan.programs[0]
        period = float(numpy.min(numpy.diff([e for e in plan.edges if edge <= e <= end])))
        vectors = rawfile.read(args.raw)
        if vectors['time'][-1] < end:
            raise PairError('the run ends at %.4g s, before the operation at %.4g s' % (vectors['time'][-1], end))
        rows = listing(vectors, devices, edge - period, end, args.level)
    except (OSError, ValueError, KeyError, PairError, flatten.NetlistError, progcheck.CheckError,
            rawfile.RawError, stim.StimulusError) as error:
        print('stresspairs: %s' % error, file=sys.stderr)
        return 1
    print('%d devices above %.4f V' % (len(rows), args.level))
    for value, cell, path, (a, b) in rows:
        print('%.4f %s %s %s %s' % (value, cell, path, a, b))
    return 0


if __name__ == '__main__':
    sys.exit(main())
