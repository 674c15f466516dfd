#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_routed.py  Picture of the routed logic from its GDS
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 700
HEIGHT = 700

# ASAP7 routing layers, lowest first, and the die boundary
METALS = (("M1", 19, 0xb0b0b0), ("M2", 20, 0x4a7fd0), ("M3", 30, 0x39a85a), ("M4", 40, 0xe08a2c),
          ("M5", 50, 0xc8435a), ("M6", 60, 0x8a5cc8))
BOUNDARY = ("boundary", 235, 0x000000)


def layer(view, name, number, colour, solid):
    props = lay.LayerProperties()
    props.source = f"{number}/0@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if solid else 1
    props.transparent = False
    view.insert_layer(view.end_layers(), props)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_routed.py 6_final.gds OUT.png", file=sys.stderr)
        return 2
    gds, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"plot_routed: missing {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, colour in METALS:
        layer(view, name, number, colour, solid=True)
    layer(view, *BOUNDARY, solid=False)

    # Every level, so M1 inside the cells shows beside the routing
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), WIDTH, HEIGHT)
    print(f"plot_routed: wrote {picture} ({picture.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
