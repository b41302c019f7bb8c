# VCO tuning curves

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from peafly import fa_measure, mismatch, spice, vco_char

KVCO_TARGET = 4e9
COARSE_POINTS = 5
FINE_OFFSETS = (-0.025, 0.0, 0.025)
USED_RANGE = (2e9, 4e9)
MATCH_SEEDS = 8


def control_points(cfg, vset, count):
    """Window ends and vset, with an even sweep on request."""
    low, high = vco_char.window(cfg)
    points = {round(low, 6), round(high, 6), round(vset, 6)}
    if count:
        points |= {round(v, 6) for v in np.linspace(low, high, count)}
    return sorted(points)


def coarse_points(vctrls, freqs, coarse):
    """The band's sweep as a curve, and the coarse control voltages that it does not hold.

    The window ends and vset are points of the sweep already, so the coarse run measures
    only the voltages between them."""
    if len(vctrls) != len(freqs):
        raise vco_char.MeasureError("sweep voltages and frequencies differ in length")
    curve = dict(zip(vctrls, freqs))
    return curve, [v for v in coarse if v not in curve]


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
    curve, missing = coarse_points(vctrls, curves[band], coarse)
    spice.progress(f"band {band} is nearest 4 GHz at vset; coarse run at "
                   + ", ".join(f"{v:.3f}" for v in missing) + ", the rest from its sweep")
    if missing:
        curve.update(zip(missing, vco_char.measure(cfg, band, missing, "gain_coarse")))
    estimate = vco_char.crossing_voltage(list(curve), list(curve.values()), KVCO_TARGET)
    points = fine_points(cfg, estimate)
    spice.progress(f"4 GHz near {estimate:.4f} V; fine run at " + ", ".join(f"{v:.3f}" for v in points))
    freqs, powers = vco_char.run_steps(cfg, [band] * len(points), points, "gain_fine", power=True)
    spice.progress("fine run: " + " ".join(f"{f / 1e9:.4f}" for f in freqs) + " GHz")
    gain, where = vco_char.kvco_at_frequency(points, freqs, KVCO_TARGET)
    spice.figure("kvco_4g_ghz_per_v", abs(gain) / 1e9)
    spice.figure("kvco_4g_band", band, "{:d}")
    spice.figure("kvco_4g_vctrl_v", where)
    spice.figure("power_4g_mw", float(np.interp(where, points, powers)) * 1e3)


def match_main():
    """Phase matching at 4 GHz under mismatch, the VCO alone with its next-stage loads.

    PEAFLY_VCO_MATCH_DEVICES, a regular expression on device names, keeps the offsets of
    those devices only, and PEAFLY_VCO_SEEDS sets the number of draws (seeds 1 to N).
    """
    cfg = spice.corner()
    keep = os.environ.get("PEAFLY_VCO_MATCH_DEVICES", ".*")
    count = int(os.environ.get("PEAFLY_VCO_SEEDS", str(MATCH_SEEDS)))
    seeds = range(1, count + 1)

    # find 4 GHz with nominal devices, as the duty bench does
    band, vctrl = vco_char.find_vctrl(cfg, KVCO_TARGET, "vctrl")
    shares, freq = vco_char.match_run(cfg, band, vctrl, "nominal")
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V: nominal {freq / 1e9:.4f} GHz, spacing "
                   + " ".join(f"{100 * x:+.3f}" for x in shares[1:]) + " %")

    # one run for each seeded draw
    def job(seed):
        folder = Path(cfg["dir"]) / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        drawn = mismatch.with_mismatch(Path(cfg["netlist"]).read_text(), seed)
        drawn, kept = vco_char.selected_offsets(drawn, keep)
        netlist = folder / "netlist_mismatch.spice"
        netlist.write_text(drawn)
        shares, freq = vco_char.match_run(dict(cfg, netlist=netlist), band, vctrl, folder.name)
        spice.progress(f"seed {seed}: {kept} offsets, {freq / 1e9:.4f} GHz, spacing "
                       + " ".join(f"{100 * x:+.3f}" for x in shares[1:]) + " %")
        return shares

    draws = np.array(spice.parallel([lambda s=s: job(s) for s in seeds]))
    spice.figure("match_band", band, "{:d}")
    spice.figure("match_vctrl_v", vctrl)
    spice.figure("match_seeds", count, "{:d}")
    spice.figure("vco_phase_3sigma_pct", 100 * fa_measure.phase_spread(draws))
    for k in range(1, 8):
        spice.figure(f"ph{k}_3sigma_pct", 300 * draws[:, k].std(ddof=1))
        spice.figure(f"ph{k}_mean_pct", 100 * draws[:, k].mean())


if __name__ == "__main__":
    mode = os.environ.get("PEAFLY_VCO_MODE", "tuning")
    if mode not in ("tuning", "match"):
        print(f"vco bench failed: unknown PEAFLY_VCO_MODE {mode!r}", file=sys.stderr)
        sys.exit(1)
    spice.bench_main(match_main if mode == "match" else main, "vco")
