"""Draws build/layout/radmote_core.gds into doc/radmote_core_layout.png (klayout -zz -r layout/plot.py)."""

import klayout.lay as lay

# (layer, datatype): fill colour, in drawing order
LAYERS = {
    (64, 20): 0x9fc5e8,  # nwell
    (65, 20): 0x6aa84f,  # diff
    (65, 44): 0x93c47d,  # tap
    (66, 20): 0xe06666,  # poly
    (67, 20): 0xc27ba0,  # li
    (68, 20): 0x3d85c6,  # met1
    (69, 20): 0xf1c232,  # met2
    (70, 20): 0x8e7cc3,  # met3
    (89, 44): 0x45818e,  # capm
    (71, 20): 0xe69138,  # met4
}

view = lay.LayoutView()
view.load_layout("build/layout/radmote_core.gds", False)
view.clear_layers()
for (layer, datatype), colour in LAYERS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/radmote_core_layout.png", 420, 800)
