import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, fill, frame, pattern in [
    ("67/0", 0x9db7e0, 0x4060a0, 0),
    ("36/0", 0xffffff, 0x606060, 1),
    ("126/0", 0xe08020, 0x904000, 5),
    ("125/0", 0x000000, 0x000000, 0),
    ("126/25", 0x000000, 0x000000, 1),
]:
    layer = pya.LayerPropertiesNode()
    layer.source = source
    layer.fill_color = fill
    layer.frame_color = frame
    layer.dither_pattern = pattern
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.save_image(png, 1800, 1000)
