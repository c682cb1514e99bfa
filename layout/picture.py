"""Renders the drawn sampling core to a small PNG for the README and the datasheet."""

import argparse

import klayout.lay as lay

# Layer, colour, and whether the layer is drawn solid
STYLE = [
    ((64, 18), 0x6a3d9a, False), ((64, 20), 0xb2df8a, False), ((65, 20), 0x33a02c, True),
    ((66, 20), 0xe31a1c, True), ((67, 20), 0x8c8c8c, True), ((68, 20), 0x1f78b4, True),
    ((69, 20), 0xff7f00, True), ((70, 20), 0xa6cee3, True), ((89, 44), 0xfb9a99, True),
    ((71, 20), 0xcab2d6, True),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, solid in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if solid else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
