# Routed controller layout

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 900
LIMIT_BYTES = 200_000
SHOWN = {"M1", "M2", "M3", "M4", "M5", "M6", "M7", "V1", "V2", "V3", "V4", "V5", "V6", "boundary"}


def main():
    if len(sys.argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        print(f"no layout at {gds}", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.is_file():
        print(f"no layer properties at {layers}", file=sys.stderr)
        return 1

    # load with the kit's colours
    print(f"[plot] reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # show routing and cell outlines only
    for node in view.each_layer():
        node.visible = node.source_name in SHOWN or node.name in SHOWN
    view.zoom_fit()

    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    print(f"[plot] top cell {top.name}, {box.width():.1f} x {box.height():.1f} um", flush=True)

    # write and check the size
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    size = png.stat().st_size
    print(f"[plot] wrote {png}, {size} bytes", flush=True)
    if size > LIMIT_BYTES:
        print(f"[plot] {png} is larger than {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
