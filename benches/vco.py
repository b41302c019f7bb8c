# VCO tuning curves

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from peafly import spice, vco_char

KVCO_STEP = 0.04


def control_points(cfg, count):
    """Window ends, vset and the point above vset for the gain, with an even sweep on request."""
    low, high = vco_char.window(cfg)
    vset = vco_char.vset_voltage(cfg)
    points = {round(low, 6), round(high, 6), round(vset, 6), round(vset + KVCO_STEP, 6)}
    if count:
        points |= {round(v, 6) for v in np.linspace(low, high, count)}
    return sorted(points)


def main():
    cfg = spice.corner()
    count = int(os.environ.get("PEAFLY_VCO_POINTS", "0"))
    vctrls = control_points(cfg, count)
    vset = vco_char.vset_voltage(cfg)
    spice.progress(f"corner {cfg['name']}: 16 bands at vctrl " + ", ".join(f"{v:.3f}" for v in vctrls))

    # sweep every band from its own start-up
    def job(band):
        freqs = vco_char.measure(cfg, band, vctrls, f"band{band:02d}")
        spice.progress(f"band {band}: " + " ".join(f"{f / 1e9:.3f}" for f in freqs) + " GHz")
        return freqs

    curves = spice.parallel([lambda b=b: job(b) for b in range(16)])

    # write the curves for the plot
    with open(Path(cfg["dir"]) / "vco_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "f_hz"])
        for band, freqs in enumerate(curves):
            for v, f in zip(vctrls, freqs):
                writer.writerow([band, f"{v:.6g}", f"{f:.6e}"])

    # range and overlap
    spans = [vco_char.span(vctrls, f) for f in curves]
    overlap, pair = vco_char.overlap_pct(spans)
    spice.progress(f"least overlap between bands {pair} and {pair + 1}")
    spice.figure("fmin_ghz", min(s[0] for s in spans) / 1e9)
    spice.figure("fmax_ghz", max(s[1] for s in spans) / 1e9)
    spice.figure("overlap_pct", overlap)

    # position of vset in each span, and the gain there
    at_vset = [f[vctrls.index(round(vset, 6))] for f in curves]
    gains = [vco_char.kvco(vctrls, f, round(vset, 6), KVCO_STEP) for f in curves]
    mids = [vco_char.mid_voltage(vctrls, f) for f in curves]
    spice.figure("vset_v", vset)
    spice.figure("vmid_mean_v", float(np.mean(mids)))
    spice.figure("vmid_spread_mv", 1e3 * (max(mids) - min(mids)))
    spice.figure("kvco_mid_ghz_per_v", max(abs(g) for g in gains) / 1e9)
    near_4ghz = int(np.argmin([abs(f - 4e9) for f in at_vset]))
    spice.figure("kvco_4ghz_ghz_per_v", abs(gains[near_4ghz]) / 1e9)
    for band, (f, (low, high), mid) in enumerate(zip(at_vset, spans, mids)):
        spice.figure(f"band{band}_vset_pos_pct", vco_char.span_position(f, low, high))
        spice.figure(f"band{band}_vmid_v", mid)


if __name__ == "__main__":
    spice.bench_main(main, "vco")
