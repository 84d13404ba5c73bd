# ------------------------------------------------------------------------------
# plot_tia.py    Picture of the drawn TIA
# ------------------------------------------------------------------------------

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((64, 20), 0xd8d8d8, 0),   # nwell
    ((65, 20), 0x4caf50, 0),   # diffusion
    ((66, 20), 0xe53935, 0),   # poly
    ((68, 20), 0x1e66d0, 0),   # metal 1
    ((69, 20), 0xc040c0, 0),   # metal 2
    ((70, 20), 0x2e9e8e, 0),   # metal 3
    ((89, 44), 0x6d4c41, 1),   # MIM
    ((71, 20), 0xe0a020, 5),   # metal 4
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.max_hier()

    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)

    box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
