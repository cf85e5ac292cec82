#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_slice.py  Generates a drawn block's PNG from its GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/sram_column.gds"
PNG = "doc/sram_column.png"
SIZE_LIMIT = 150_000

# GDS layer, purpose and colour; wells and implants stay off to keep the
# devices and wiring readable
LAYERS = [
    ((64, 20), 0xd0d0ff, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x9090c0, "li1"),
    ((68, 20), 0x3060e0, "met1"),
    ((69, 20), 0xe060e0, "met2"),
    ((70, 20), 0x30b0b0, "met3"),
    ((71, 20), 0x808000, "met4"),
]

PIXELS_PER_UM = 24


def plot(gds, png, pixels_per_um=PIXELS_PER_UM):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such file, run make layout first")

    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None:
        raise SystemExit(f"{gds}: no top cell")
    box = layout.top_cell().dbbox()

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, purpose), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{purpose}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer >= 68 else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box)

    width = int(box.width() * pixels_per_um)
    height = int(box.height() * pixels_per_um)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)

    size = os.path.getsize(png)
    if size > SIZE_LIMIT:
        raise SystemExit(f"{png}: {size} bytes, over the {SIZE_LIMIT} byte limit")
    print(f"{png}: {width} x {height} pixels, {size} bytes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--png", default=PNG)
    parser.add_argument("--pixels-per-um", type=float, default=PIXELS_PER_UM)
    args = parser.parse_args()
    plot(args.gds, args.png, args.pixels_per_um)
    return 0


if __name__ == "__main__":
    sys.exit(main())
