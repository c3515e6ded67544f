# writes doc/int1_layout.png from the built GDS; the PNG is generated, not drawn
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

colours = {
    (1, 0): 0x2e8b57,    # activ
    (5, 0): 0xd04040,    # gatpoly
    (31, 0): 0xc8c8c8,   # nwell
    (8, 0): 0x4060c0,    # metal1
    (10, 0): 0xb060b0,   # metal2
    (30, 0): 0x40a0a0,   # metal3
    (50, 0): 0xc09030,   # metal4
    (67, 0): 0x6080ff,   # metal5
    (36, 0): 0xe0c000,   # mim
    (126, 0): 0xff8040,  # topmetal1
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer in (31, 67, 126, 36) else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(png, 900, 850)
