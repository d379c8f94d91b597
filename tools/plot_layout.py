# ==============================================================================
# plot_layout.py                       picture of the drawn blocks
# ==============================================================================
# Run as: klayout -zz -r tools/plot_layout.py -rd out=doc/layout.png
# with the four blocks built under build/gds by make layout.

import os

import pya

BLOCKS = ["sapdet_detector", "sapdet_ptc", "sapdet_opamp", "sapdet_testmux", "sapdet_feedback", "sapdet_bias",
          "sapdet_supply"]
GAP    = 10.0

# ------------------------------------------------------------------------------
# Blocks side by side in one layout
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sapdet_drawn")
x = 0.0
for name in BLOCKS:
    block = pya.Layout()
    block.read(f"build/gds/{name}.gds")
    source = block.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    top.shapes(layout.layer(255, 0)).insert(pya.DText(name, x, -6.0))
    x += box.width() + GAP

# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------

path = "build/sapdet_drawn.gds"
layout.write(path)
view = pya.LayoutView()
view.load_layout(path, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("grid-visible", "false")
view.add_missing_layers()
view.zoom_fit()
view.save_image(out, 1200, 520)
