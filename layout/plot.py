import sys

import klayout.db as db
import klayout.lay as lay

# Usage: python3 layout/plot.py GDS LYP PNG

gds, properties, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 840)
