# Picture of the drawn core, run by make png to write doc/chancopier_core_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# name, GDS layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("nwell", 64, 20, 0x9090ff, 1),
    ("diff", 65, 20, 0x30c030, 0),
    ("tap", 65, 44, 0x207020, 0),
    ("poly", 66, 20, 0xe02020, 0),
    ("met1", 68, 20, 0x20a0ff, 5),
    ("met2", 69, 20, 0xd020d0, 5),
    ("met3", 70, 20, 0xc09020, 5),
    ("capm", 89, 44, 0x20d0d0, 1),
    ("met4", 71, 20, 0xb0b000, 5),
]
LABELS = [68, 69, 70]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.2")
    index = view.load_layout(gds, True)
    view.clear_layers()

    for name, layer, datatype, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    # port labels, on the label purpose of each metal
    for layer in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/5@{index + 1}"
        props.fill_color = 0x000000
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


main()
