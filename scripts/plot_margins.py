#!/usr/bin/env python3
# Wire-load margins plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import margins_table  # noqa: E402

COLOURS = {"w015": "#7f7f7f", "w030": "#d62728"}


def limited_items(rows):
    """Rows and design figures that have a limit and come from a circuit bench."""
    items = [dict(row, label=row["name"]) for row in rows
             if row["figure"].split(".", 1)[0] not in margins_table.NOT_CIRCUIT]
    items += [item for item in margins_table.DESIGN if any(k in item for k in ("max", "min", "abs_max"))]
    return items


def draw(runs, items, target):
    columns = 5
    count = (len(items) + columns - 1) // columns
    figure, axes = plt.subplots(count, columns, figsize=(12, 2.1 * count), dpi=60, squeeze=False)
    for axis in axes.flat[len(items):]:
        axis.axis("off")

    # draw each item's margin at both loads, per corner
    for axis, item in zip(axes.flat, items):
        for step, load in enumerate(margins_table.LOADS):
            for place, corner in enumerate(margins_table.CORNERS):
                x = place + (step - 0.5) * 0.38
                value, amount, text = margins_table.cell(runs, item, corner, load)
                if amount is not None:
                    # mark the value too, so that a margin of exactly zero shows
                    axis.bar(x, amount, width=0.36, color=COLOURS[load])
                    axis.plot(x, amount, marker="o", markersize=3, color=COLOURS[load])
                elif value is None:
                    axis.text(x, 0, text, rotation=90, fontsize=6, ha="center", va="bottom")
        axis.axhline(0, color="black", linewidth=0.6)
        unit = item.get("unit", "")
        axis.set_title(f"{item['label']}\n{margins_table.limit_text(item)} {unit}".replace("\\|", "|"),
                       fontsize=7)
        axis.set_xticks(range(len(margins_table.CORNERS)), margins_table.CORNERS, fontsize=7)
        axis.tick_params(axis="y", labelsize=6)
        axis.set_xlim(-0.6, len(margins_table.CORNERS) - 0.4)

    handles = [plt.Rectangle((0, 0), 1, 1, color=COLOURS[k]) for k in margins_table.LOADS]
    figure.legend(handles, [margins_table.LOAD_NAMES[k] for k in margins_table.LOADS],
                  loc="upper left", fontsize=8, title="wire_cap", title_fontsize=8)
    figure.suptitle("Margin to the limit (positive when met), schematic and model runs", fontsize=9)
    figure.tight_layout(rect=(0, 0, 0.94, 0.97))
    figure.savefig(target, dpi=60)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_margins.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, target = Path(argv[1]), Path(argv[2])
    try:
        print(f"# reading margin runs in {folder}", file=sys.stderr)
        runs = margins_table.runs_in(folder)
        items = limited_items(margins_table.spec_rows())
    except margins_table.MarginError as error:
        print(f"plot_margins: {error}", file=sys.stderr)
        return 1
    print(f"# plotting {len(items)} margins from {len(runs)} runs", file=sys.stderr)
    draw(runs, items, target)
    print(f"# wrote {target}, {target.stat().st_size // 1024} kB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
