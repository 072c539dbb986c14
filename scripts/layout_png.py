"""Picture of the capacitor array's layout: klayout -zz -r scripts/layout_png.py"""

import pya

GDS = "build/layout/cap_array.gds"
OUT = "doc/cap_array_layout.png"
WIDTH = 1400

# layer (GDS number, datatype): colour; the rest is hidden
LAYERS = {
    (68, 20): 0xd9a300,   # metal 1: bottom-plate buses
    (69, 20): 0xc8c8c8,   # metal 2: vss plane under the bottom buses
    (70, 20): 0x2f5fd0,   # metal 3: bottom plates and routes, rails
    (89, 44): 0x35b035,   # capm: top plates
    (71, 20): 0xd03030,   # metal 4: top routes, shields
}

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    colour = LAYERS.get((lp.source_layer, lp.source_datatype))
    lp.visible = colour is not None
    if colour is not None:
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = 2 if (lp.source_layer, lp.source_datatype) == (89, 44) else 1
    view.set_layer_properties(it, lp)
    it.next()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(OUT, WIDTH, int(WIDTH * (box.height() + 4) / (box.width() + 4)))
