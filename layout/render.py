"""Renders a drawn block to a PNG for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

STYLE = [
    # layer, fill, frame, dither
    ((64, 20), 0xd0e8ff, 0x6090c0, 0),
    ((65, 20), 0x40c040, 0x208020, 0),
    ((65, 44), 0x90d090, 0x208020, 0),
    ((66, 20), 0xe03030, 0xa01010, 0),
    ((125, 44), 0xffd080, 0xc08020, 1),
    ((67, 20), 0xa0a0ff, 0x5050c0, 2),
    ((68, 20), 0x4060ff, 0x2030a0, 2),
    ((68, 13), 0xff40ff, 0xa000a0, 0),
    ((69, 20), 0xc050c0, 0x803080, 2),
    ((70, 20), 0x30b0b0, 0x107070, 2),
    ((89, 44), 0xffa030, 0xc06000, 2),
    ((71, 20), 0x808080, 0x404040, 3),
]


def render(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width()) + 1
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
