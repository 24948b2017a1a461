"""KLayout's view of a GDS as a PNG: python doc/runs/wiring/picture.py build/gds/pump2.gds doc/pump2.png

Needs KLayout's Python module with its layout view (the machine's $PYTHON_EXE has it)."""

import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit(__doc__)
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 1260)
print(f"wrote {sys.argv[2]}")
