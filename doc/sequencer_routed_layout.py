import pya

# Usage: klayout -zz -r doc/sequencer_routed_layout.py -rd core=GDS -rd always_on=GDS -rd lyp=LYP -rd png=PNG

# BOTH BLOCKS SIDE BY SIDE
# The core on its switched supply at the left, the always-on block 20 um to its right
layout = pya.Layout()
layout.read(core)
top = layout.top_cell()
other = pya.Layout()
other.read(always_on)
other_top = other.top_cell()
placed = layout.create_cell(other_top.name)
placed.copy_tree(other_top)
shift = int((top.dbbox().right + 20) / layout.dbu)
joined = layout.create_cell("sequencer_blocks")
joined.insert(pya.CellInstArray(top.cell_index(), pya.Trans()))
joined.insert(pya.CellInstArray(placed.cell_index(), pya.Trans(shift, 0)))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = joined
view.load_layer_props(lyp)
view.max_hier()

# Room for the port labels, which run past the boundary
box = joined.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.05, box.height() * 0.06))
view.save_image(png, 900, 560)
