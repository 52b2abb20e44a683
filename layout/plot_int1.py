# ------------------------------------------------------------------------------------------
# plot_int1.py   PNG of the first integrator's layout
# ------------------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/bomaz_int1.gds'
PNG = sys.argv[2] if len(sys.argv) > 2 else 'build/layout/bomaz_int1.png'
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (31, 0), (14, 0)}

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

# drawing layers only
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or '.', exist_ok=True)
view.save_image(PNG, 1600, 1000)
