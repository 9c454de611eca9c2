import argparse

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description='picture of a GDS layout, turned so that its long side runs across')
parser.add_argument('gds')
parser.add_argument('--layers', required=True, help='KLayout layer properties file')
parser.add_argument('--width', type=int, default=1600)
parser.add_argument('--out', required=True)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(args.gds, True)
layout = view.active_cellview().layout()
box = layout.top_cell().bbox()
if box.height() > box.width():
    layout.transform(db.Trans(db.Trans.R270))
    box = layout.top_cell().bbox()
view.load_layer_props(args.layers)
view.max_hier()
view.zoom_fit()
height = max(60, round(args.width * box.height() / box.width() * 1.08))
view.save_image(args.out, args.width, height)
