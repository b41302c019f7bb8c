# VCO tuning curves

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from peafly import spice, vco_char

KVCO_TARGET = 4e9
COARSE_POINTS = 5
FINE_OFFSETS = (-0.025, 0.0, 0.025)
USED_RANGE = (2e9, 4e9)


def control_points(cfg, vset, count):
    """Window ends and vset, with an even sweep on request."""
    low, high = vco_char.window(cfg)
    points = {round(low, 6), round(high, 6), round(vset, 6)}
    if count:
        points |= {round(v, 6) for v in np.linspace(low, high, count)}
    return sorted(points)


def fine_points(cfg, centre):
    """Control voltages beside the 4 GHz point, inside the window."""
    low, high = vco_char.window(cfg)
    return sorted({round(min(max(centre + d, low), high), 6) for d in FINE_OFFSETS})


def main():
    cfg = spice.corner()
    count = int(os.environ.get("PEAFLY_VCO_POINTS", "0"))

    # take vset from the pump's own preset
    vset = vco_char.vset_voltage(cfg, "preset")
    vctrls = control_points(cfg, vset, count)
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
    used_least, used_most = vco_char.overlap_in_range(spans, *USED_RANGE)
    spice.progress(f"least overlap between bands {pair} and {pair + 1}")
    spice.figure("fmin_ghz", min(s[0] for s in spans) / 1e9)
    spice.figure("fmax_ghz", max(s[1] for s in spans) / 1e9)
    spice.figure("overlap_pct", overlap)
    spice.figure("overlap_band", pair, "{:d}")
    spice.figure("overlap_2to4_min_pct", used_least)
    spice.figure("overlap_2to4_max_pct", used_most)

    # position of vset in each span
    at_vset = [f[vctrls.index(round(vset, 6))] for f in curves]
    positions = [vco_char.span_position(f, low, high) for f, (low, high) in zip(at_vset, spans)]
    spice.figure("vset_v", vset)
    spice.figure("vset_pos_min_pct", min(positions))
    spice.figure("vset_pos_max_pct", max(positions))
    for band, position in enumerate(positions):
        spice.figure(f"band{band}_vset_pos_pct", position)

    # gain and power where the ring runs at 4 GHz, in the band nearest it at vset
    band = vco_char.band_for_frequency(at_vset, KVCO_TARGET)
    low, high = vco_char.window(cfg)
    coarse = [round(v, 6) for v in np.linspace(low, high, COARSE_POINTS)]
    spice.progress(f"band {band} is nearest 4 GHz at vset; coarse run at "
                   + ", ".join(f"{v:.3f}" for v in coarse))
    freqs = vco_char.measure(cfg, band, coarse, "gain_coarse")
    estimate = vco_char.crossing_voltage(coarse, freqs, KVCO_TARGET)
    points = fine_points(cfg, estimate)
    spice.progress(f"4 GHz near {estimate:.4f} V; fine run at " + ", ".join(f"{v:.3f}" for v in points))
    freqs, powers = vco_char.run_steps(cfg, [band] * len(points), points, "gain_fine", power=True)
    spice.progress("fine run: " + " ".join(f"{f / 1e9:.4f}" for f in freqs) + " GHz")
    gain, where = vco_char.kvco_at_frequency(points, freqs, KVCO_TARGET)
    spice.figure("kvco_4g_ghz_per_v", abs(gain) / 1e9)
    spice.figure("kvco_4g_band", band, "{:d}")
    spice.figure("kvco_4g_vctrl_v", where)
    spice.figure("power_4g_mw", float(np.interp(where, points, powers)) * 1e3)


if __name__ == "__main__":
    spice.bench_main(main, "vco")
