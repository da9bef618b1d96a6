import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# LAYERS
# Only the layers that show the floorplan are drawn: diffusion, poly, the metals and the MIM plate.
shown = {
    (65, 20): "#60a060",
    (66, 20): "#d04040",
    (67, 20): "#a0a0ff",
    (68, 20): "#4060d0",
    (69, 20): "#d0a000",
    (70, 20): "#a040c0",
    (71, 20): "#00a0a0",
    (89, 44): "#ff8000",
}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = int(shown[key][1:], 16) | 0xFF000000
        props.frame_color = props.fill_color
        props.dither_pattern = 1
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(png, 900, 740)
