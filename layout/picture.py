import pya

colours = {
    (65, 20): 0x2e8b57, (65, 44): 0x2e8b57, (66, 20): 0xc0392b, (66, 13): 0x16a085,
    (68, 20): 0x2c5aa0, (69, 20): 0xd4a017, (70, 20): 0x8e44ad, (71, 20): 0x117a65, (89, 44): 0x7f8c8d,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    colour = colours.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = colour
        props.frame_color = colour
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 880)
