# Routed controller layout

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 900
LIMIT_BYTES = 200_000
COLOURS = {"M1": 0x9e9e9e, "M2": 0x1f5fd0, "M3": 0xd03a2f, "M4": 0x2f9e44, "M5": 0xe08a00,
           "M6": 0x8e44ad, "M7": 0x17a2b8}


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

    # show the drawn metal only, named as "19 / 0 M1 drawing" in the kit's file, in solid colours
    for node in view.each_layer():
        words = node.name.split()
        metal = words[-2] if len(words) >= 2 and words[-1] == "drawing" else None
        node.visible = metal in COLOURS
        if node.visible:
            node.fill_color = COLOURS[metal]
            node.frame_color = COLOURS[metal]
            node.dither_pattern = 0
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
