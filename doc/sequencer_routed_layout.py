import pya

# Usage: klayout -zz -r doc/sequencer_routed_layout.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# Room for the port labels, which run past the boundary
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.08, box.height() * 0.04))
view.save_image(png, 640, 600)
