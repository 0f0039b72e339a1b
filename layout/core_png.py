# core_png.py: makes docs/core_layout.png, the picture of the drawn core, from build/gds/core.gds
# (make layout). KLayout's own view, all layers, every level of the hierarchy, white ground, with a
# 50 um scale bar and the pins' names (the top cell's labels) drawn large over it.
#   $PYTHON_EXE layout/core_png.py build/gds/core.gds docs/core_layout.png
import sys
import pya

gds, png = sys.argv[1], sys.argv[2]
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
# the pins: text labels of the top cell itself
pins = []
for li in layout.layer_indexes():
    for s in top.shapes(li).each():
        if s.is_text():
            pins.append((s.text_string, s.text_dpos if hasattr(s, "text_dpos") else s.dtext.position()))
# overlay: a scale bar and the pins' names as outline text on a layer of their own
ov = layout.layer(pya.LayerInfo(255, 0, "overlay"))
sb_len = 50.0
x0, y0 = box.left + 5.0, box.bottom - 15.0
top.shapes(ov).insert(pya.DBox(x0, y0, x0 + sb_len, y0 + 2.0))
gen = pya.TextGenerator.default_generator()
def text(s, x, y, h):
    reg = gen.text(s, layout.dbu, h / gen.design_grid * gen.dbu if False else h)
    top.shapes(ov).insert(reg.moved(pya.Point(int(x / layout.dbu), int(y / layout.dbu))))
text("50 um", x0 + sb_len + 4.0, y0 - 1.0, 8.0)
for name, pos in pins:
    text(name, pos.x + 2.0, pos.y + 2.0, 7.0)
view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer == 255:
        lp.fill_color = 0x000000
        lp.frame_color = 0x000000
        lp.dither_pattern = 0
        view.set_layer_properties(it, lp)
    it.next()
view.zoom_box(pya.DBox(box.left - 5, box.bottom - 25, box.right + 5, box.top + 5))
view.save_image(png, 1100, 1000)
print(f"core_png.py: wrote {png} ({len(pins)} pins)")
