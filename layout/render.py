import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()

# metal and device layers only, each in its own colour
colours = {
    (64, 20): 0xc8e6c9, (65, 20): 0x66bb6a, (66, 20): 0xe53935, (67, 20): 0x8d6e63,
    (68, 20): 0x42a5f5, (69, 20): 0xab47bc, (70, 20): 0xffa726, (71, 20): 0x26a69a,
    (72, 20): 0x5c6bc0, (89, 44): 0xffee58,
}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    if key in colours:
        node.fill_color = colours[key]
        node.frame_color = colours[key]
        node.dither_pattern = 5 if key[0] >= 70 else 1
        node.visible = True
    else:
        node.visible = False
    view.set_layer_properties(iterator, node)
    iterator.next()

view.zoom_fit()
view.save_image(png, 300, 1300)
