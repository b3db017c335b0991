# ---------------------------------------------------------------------------
# picture.py  small picture of a built GDS for the documents
# ---------------------------------------------------------------------------
# Usage: picture.py GDS PNG [WIDTH HEIGHT]

import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1400, 420)

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, width, height)
