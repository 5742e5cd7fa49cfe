# PNG of the drawn quantizer core: klayout -zz -r layout/picture.py from the project's root

import os

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, 'build/gds/quantizer_core.gds')
PNG = os.path.join(ROOT, 'doc/quantizer_layout.png')
LAYERS = os.path.join(os.environ['KLAYOUT_PATH'], 'tech/sg13g2.lyp')

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().layout().top_cell().dbbox()
view.save_image(PNG, 800, int(800 * extent.height() / extent.width()) + 10)
print(PNG)
