import os

import pya

gds = globals().get("gds") or "build/layout/nwise_tile.gds"
png = globals().get("png") or "doc/tile_layout.png"
size = [int(value) for value in (globals().get("size") or "1000x600").split("x")]

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Metal3 would hide the devices, so it is drawn in outline only: the rows' wordlines, vsb lines and rails,
# and the slice's control lines
shown = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0)}
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in shown or source == (30, 0)
    if source == (30, 0):
        layer.dither_pattern = 1
        layer.width = 1
view.zoom_fit()
view.save_image(png, *size)
