# ------------------------------------------------------------------------------
# plot_csa.py: PNG picture of the drawn CSA core
# ------------------------------------------------------------------------------
# Run with klayout -zz -rd input=GDS -rd output=PNG -r layout/plot_csa.py.

import os

import klayout.lay as lay

INPUT  = globals().get('input', 'build/gds/sitka_csa.gds')
OUTPUT = globals().get('output', 'doc/sitka_csa_layout.png')
SHOWN  = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

view = lay.LayoutView()
view.load_layout(INPUT, True)
view.load_layer_props(os.path.expandvars('$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
view.max_hier()

# drawing layers only, so labels, pins and markers do not cover the devices
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    properties.next()

view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image(OUTPUT, 1400, 950)
print(f'{OUTPUT}: {os.path.getsize(OUTPUT) // 1024} kB')
