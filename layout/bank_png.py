#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank_png.py    Generates doc/bank_layout.png from the bank's GDS
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import klayout.lay as lay

# layer, colour, stipple (0 solid, 1 hollow), drawn bottom first
STYLE = [
    ((64, 20), 0x2c7a3a, 1),   # nwell
    ((65, 20), 0x3cb043, 0),   # diff
    ((65, 44), 0x1f6f8b, 0),   # tap
    ((66, 20), 0xd62728, 0),   # poly
    ((86, 20), 0xf0a0a0, 1),   # rpm
    ((67, 20), 0x9467bd, 0),   # li
    ((68, 20), 0x1f77b4, 0),   # met1
    ((69, 20), 0xff7f0e, 0),   # met2
    ((70, 20), 0x17becf, 0),   # met3
    ((89, 44), 0x8c564b, 0),   # capm
    ((71, 20), 0xe377c2, 1),   # met4
]

WIDTH, HEIGHT = 1400, 560


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()

    # the viewer adds every layer on load, so the list is built afresh
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = 0xff000000 | colour
        props.frame_color = 0xff000000 | colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main():
    parser = argparse.ArgumentParser(description="Picture of the drawn bank.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png)
    print(f"{args.png}: {Path(args.png).stat().st_size} bytes")


if __name__ == "__main__":
    main()
