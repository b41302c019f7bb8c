#!/usr/bin/env python3
# VCO tuning plot

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_curves(path):
    curves = defaultdict(list)
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    for row in rows:
        try:
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_hz"])))
        except (KeyError, ValueError) as error:
            raise SystemExit(f"{path}: bad row {row}: {error}")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_vco.py vco_curves.csv out.png")
    source, target = sys.argv[1:]
    curves = read_curves(source)
    print(f"plotting {len(curves)} bands from {source}", file=sys.stderr)

    # draw one curve a band
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    colours = plt.cm.viridis
    for band, points in sorted(curves.items()):
        v, f = zip(*points)
        axes.plot(v, [x / 1e9 for x in f], marker=".", color=colours(band / 15), label=str(band))

    # mark the target range
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO tuning by band, schematic at tt")
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
