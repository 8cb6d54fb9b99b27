# Divider layout picture for doc/plots

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, 'build', 'layout', 'cml_div2.gds')
PNG = os.path.join(ROOT, 'doc', 'plots', 'cml_div2_layout.png')
LAYER_PROPERTIES = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech',
                                'sg13g2.lyp')
CAPTION = 'cml_div2 as drawn by layout/cml_div2.py (make layout-plot)'

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    lay = db

if not os.path.exists(GDS):
    print(f'plot: {os.path.relpath(GDS, ROOT)} is missing; run make layout first', file=sys.stderr)
    sys.exit(1)

# Load the layout in the kit's colours
print(f'plot: reading {os.path.relpath(GDS, ROOT)}', flush=True)
view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
else:
    print('plot: the kit layer colours are missing, so default colours are used', flush=True)

# Add the caption above the cell
cellview = view.cellview(0)
top = cellview.cell
box = top.dbbox()
caption = cellview.layout().layer(db.LayerInfo(1000, 0, "caption"))
top.shapes(caption).insert(db.DText(CAPTION, db.DTrans(db.DVector(box.left, box.top + 1.5))))
view.add_missing_layers()

# Draw every level of the hierarchy on white
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.set_config('default-text-size', '1.0')
view.zoom_box(db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 3))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 800, 1000)
print(f'plot: wrote {os.path.relpath(PNG, ROOT)} ({os.path.getsize(PNG) // 1024} kB)', flush=True)
