# core_png.py: makes docs/core_layout.png, the picture of the drawn core, from build/gds/core.gds
# (make layout). KLayout's own view, all layers, every level of the hierarchy, white ground.
#   $PYTHON_EXE layout/core_png.py build/gds/core.gds docs/core_layout.png
import sys
import pya

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 1100)
print(f"core_png.py: wrote {png}")
