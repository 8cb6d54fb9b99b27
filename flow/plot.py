# Control logic layout picture for doc/plots

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, 'build', 'flow', 'results', 'ihp-sg13g2', 'txpll_ctrl', 'base', '6_final.gds')
PNG = os.path.join(ROOT, 'doc', 'plots', 'txpll_ctrl_layout.png')
LAYER_PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech',
                                'sg13g2.lyp')
CAPTION = 'txpll_ctrl as routed by make flow (ORFS, final GDS), metal fill hidden'
FILL_DATATYPE = 22
PIXELS = 600
LARGEST_KB = 120

if not os.path.exists(GDS):
    print(f'plot: {os.path.relpath(GDS, ROOT)} is missing; run make flow first', file=sys.stderr)
    sys.exit(1)

# Load the layout in the kit's colours
print(f'plot: reading {os.path.relpath(GDS, ROOT)}', flush=True)
view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
else:
    print('plot: the kit layer colours are missing, so default colours are used', flush=True)

# Add the caption above the block
cellview = view.cellview(0)
top = cellview.cell
box = top.dbbox()
caption = cellview.layout().layer(db.LayerInfo(1000, 0, 'caption'))
top.shapes(caption).insert(db.DText(CAPTION, db.DTrans(db.DVector(box.left, box.top + 10))))
view.add_missing_layers()

# Hide the metal fill, which would cover the routing
hidden = 0
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_datatype == FILL_DATATYPE:
        properties.visible = False
        view.set_layer_properties(layer, properties)
        hidden += 1
    layer.next()
print(f'plot: {hidden} fill layers hidden', flush=True)

# Draw every level of the hierarchy on white
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.set_config('default-text-size', '4.0')
view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 20))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, PIXELS, PIXELS)
size = os.path.getsize(PNG) // 1000
print(f'plot: wrote {os.path.relpath(PNG, ROOT)} ({size} kB)', flush=True)
if size >= LARGEST_KB:
    print(f'plot: the picture is over {LARGEST_KB} kB', file=sys.stderr)
    sys.exit(1)
