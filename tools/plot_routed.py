#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_routed.py  Picture of the routed logic from its GDS
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 700
HEIGHT = 700


def main():
    if len(sys.argv) != 3:
        print("usage: plot_routed.py 6_final.gds OUT.png", file=sys.stderr)
        return 2
    gds, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"plot_routed: missing {gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds))
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.zoom_fit()

    # Top level only: the routing and the grid, with the cells as outlines
    view.min_hier_levels = 0
    view.max_hier_levels = 1

    # A white ground keeps the file small
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), WIDTH, HEIGHT)
    print(f"plot_routed: wrote {picture} ({picture.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
