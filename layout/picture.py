import pya

# LAYERS AND SIZE OF EACH PICTURE
# (layer, fill, frame, dither pattern)
STYLES = {
    "array": ((1800, 1000), [
        ("67/0", 0x9db7e0, 0x4060a0, 0),      # Metal5, capacitor plates
        ("36/0", 0xffffff, 0x606060, 1),      # MIM
        ("126/0", 0xe08020, 0x904000, 5),     # TopMetal1
        ("125/0", 0x000000, 0x000000, 0),     # TopVia1
        ("126/25", 0x000000, 0x000000, 1),    # TopMetal1 text
    ]),
    "core": ((1600, 700), [
        ("31/0", 0xd8f0d0, 0x60a060, 1),      # N-well
        ("1/0", 0x60c060, 0x208020, 0),       # active
        ("5/0", 0xe04040, 0xa02020, 5),       # poly
        ("8/0", 0x8080ff, 0x4040c0, 2),       # Metal1
        ("10/0", 0xc0a0e0, 0x7050a0, 3),      # Metal2
        ("30/0", 0xf0c060, 0xa07020, 4),      # Metal3
        ("67/0", 0x9db7e0, 0x4060a0, 0),      # Metal5, capacitor plates
        ("126/0", 0xe08020, 0x904000, 5),     # TopMetal1
    ]),
}

size, layers = STYLES[style]
view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, fill, frame, pattern in layers:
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
view.save_image(png, *size)
