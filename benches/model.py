# Loop model bench

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model_noise import jitter_figures         # noqa: E402
from model import analysis, blocks, table as pump_table   # noqa: E402
from model.plant import BANDS, FORMAT, F_REF, RATIOS, Plant   # noqa: E402
from peafly import spice, vco_char                     # noqa: E402
from peafly.measure import MeasureError                # noqa: E402
from peafly.spice import figure, progress              # noqa: E402

LEGS = (1, 2, 4, 8, 16)
LOCK_PAIR = 0.012       # V either side of the estimated lock voltage, for Kvco
CLOSE = 0.004           # V, a point this near one already measured is skipped


def estimate_lock(vctrls, freqs, target):
    """Control voltage at target on a monotone fit through the points, clipped to them."""
    order = np.argsort(vctrls)
    v, f = np.asarray(vctrls)[order], np.asarray(freqs)[order]
    fine = np.linspace(v[0], v[-1], 401)
    curve = PchipInterpolator(v, f)(fine)
    return float(np.interp(target, curve[::-1], fine[::-1]))


def oscillator_runs(pool, cfg, groups, name):
    """Submit (band, vctrl) points to the pool as one VCO run, in order.

    The runs are not split between workers. The frequency still moves by 0.05 to 0.2 % a
    nanosecond after a step, and more after a cold start, so a point's value depends on the
    point before it. Split at two workers, the first point of the second run started cold,
    and Kvco at N = 13 moved by 11 % at ff."""
    points = [point for group in groups for point in group]
    if not points:
        return []
    return [(points, pool.submit(blocks.oscillator, cfg, *zip(*points), name))]


def collect(jobs, curves):
    """Wait for the runs of oscillator_runs and enter their frequencies in curves."""
    for points, job in jobs:
        for (b, v), f in zip(points, job.result()):
            curves.setdefault(b, {})[v] = f


def measure_plant(cfg, codes_for, pool, every_band=False):
    """Every block figure that the model uses, at this corner. codes_for gives the pump codes
    to measure, and the code for the charge run, from the bands that the search picks. Only
    the chosen bands get whole curves unless every_band is set, as the pump table needs."""
    r, c1, c2 = blocks.corner_filter(cfg)
    progress(f"filter: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    low, high = vco_char.window(cfg)
    idle = pool.submit(blocks.pump_idle, cfg)
    divider = pool.submit(blocks.divider, cfg)
    vset, leak = idle.result()

    # measure every band at vset, as the search counts them
    curves = {}
    collect(oscillator_runs(pool, cfg, [[(b, vset)] for b in range(BANDS)], "vco_vset"), curves)
    at_vset = [curves[b][vset] for b in range(BANDS)]
    progress("at vset: " + " ".join(f"{f / 1e9:.3f}" for f in at_vset) + " GHz")
    chosen = {n: analysis.search_band(at_vset, n) for n in RATIOS}
    progress("search picks " + ", ".join(f"N {n}: band {b}" for n, b in chosen.items()))

    # measure the bands in use at both ends of the window
    used = range(BANDS) if every_band else sorted(set(chosen.values()))
    ends = oscillator_runs(pool, cfg, [[(b, low), (b, high)] for b in used], "vco_ends")

    # pump currents, edge charge, reset and guard, beside the oscillator runs
    codes, charge_code = codes_for(chosen)
    codes = sorted(codes)
    charge = pool.submit(blocks.pump_charge, cfg, charge_code, c1, c2)
    collect(ends, curves)

    # measure a pair around each lock point for the slope there
    pairs = []
    for n, b in chosen.items():
        target = n * F_REF
        freqs = list(curves[b].values())
        if not min(freqs) <= target <= max(freqs):
            raise MeasureError(f"band {b} spans {min(freqs) / 1e9:.3f} to {max(freqs) / 1e9:.3f} GHz "
                               f"in the window and misses {target / 1e9:.3f} GHz at N = {n}")
        guess = estimate_lock(list(curves[b]), list(curves[b].values()), target)
        pair = []
        for v in (guess - LOCK_PAIR, guess + LOCK_PAIR):
            v = round(float(np.clip(v, low, high)), 5)
            taken = [x for group in pairs for bb, x in group if bb == b] + [x for _, x in pair]
            if min(abs(v - x) for x in taken + list(curves[b])) > CLOSE:
                pair.append((b, v))
        pairs.append(pair)
    lock = oscillator_runs(pool, cfg, pairs, "vco_lock")
    statics = [pool.submit(blocks.pump_currents, cfg, code) for code in codes]
    collect(lock, curves)

    pump = {}
    levels = None
    for code, job in zip(codes, statics):
        levels, up, dn = job.result()
        progress(f"pump currents at code {code}")
        pump[str(code)] = {"up": up, "dn": dn}
    errors, charges, reset, guard, charge_vctrl = charge.result()
    progress("charge: " + ", ".join(f"{e * 1e12:+.1f} ps {q * 1e15:+.3f} fC"
                                     for e, q in zip(errors, charges)))
    progress(f"pfd reset {reset * 1e12:.1f} ps, guard {guard * 1e12:.1f} ps")
    delay, ctl_delay, fb_high, _ = divider.result()

    return {
        "format": FORMAT,
        "notes": {"about": f"measured plant of peafly at corner {cfg['name']}, written by "
                           "benches/model.py from ngspice runs of the blocks in that run",
                  "leakage": "magnitude at mid-window with the pump off; the model runs both signs"},
        "corner": {k: cfg[k] for k in ("name", "process", "vdd", "temp", "res_scale",
                                       "cap_scale", "wire_cap")},
        "filter": {"r": r, "c1": c1, "c2": c2},
        "vco": {"vset": vset, "window": [low, high],
                "bands": {str(b): {"vctrl": sorted(curves[b]),
                                   "freq": [curves[b][v] for v in sorted(curves[b])]}
                          for b in range(BANDS)}},
        "pump": {"vctrl": levels, "codes": pump, "leakage": leak,
                 "charge_error": errors.tolist(), "charge": charges.tolist(),
                 "charge_code": charge_code, "charge_vctrl": charge_vctrl},
        "pfd": {"reset": reset, "guard": guard},
        "divider": {"delay": delay, "ctlclk_delay": ctl_delay, "fb_high": fb_high},
    }


def relock_figures(plant, rows):
    """Relock at every N with the band the search picks, the leakage flowing either way and
    every return phase, with one progress line a N."""
    results = []
    for row in rows:
        cases = [case for sign in (-1, 1)
                 for case in analysis.relocks(plant, row["band"], row["n"], row["code"],
                                              sign * plant.leakage,
                                              analysis.return_offsets(row["n"]))]
        summary = analysis.worst_relock(cases)
        worst = summary["worst"]
        time = f"{worst.relock * 1e9:.1f} ns" if np.isfinite(worst.relock) else "never"
        progress(f"relock N {row['n']}: worst {time} at offset {worst.offset * 1e12:.1f} ps, "
                 f"leakage {worst.leakage * 1e9:+.3f} nA ({worst.status}), "
                 f"{summary['missed']} of {len(cases)} missed, "
                 f"pump off {summary['pump_off'] * 1e9:.2f} ns, hold {summary['hold'] * 1e9:.1f} ns, "
                 f"first error {summary['first_error_min'] * 1e12:.1f} to "
                 f"{summary['first_error_max'] * 1e12:.1f} ps")
        results.extend(cases)
    return analysis.worst_relock(results)


def print_case(prefix, row):
    figure(f"{prefix}_n", row["n"], "{:d}")
    figure(f"{prefix}_band", row["band"], "{:d}")
    figure(f"{prefix}_code", row["code"], "{:d}")
    figure(f"{prefix}_kvco_ghz_per_v", row["kvco"] / 1e9)
    figure(f"{prefix}_icp_ua", row["icp"] * 1e6)


def main():
    cfg = spice.corner()
    plant_only = os.environ.get("PEAFLY_MODEL_PLANT_ONLY") == "1"
    progress(f"model bench at {cfg['name']}, vdd {cfg['vdd']} V, {cfg['temp']} C"
             + (", plant only" if plant_only else ""))

    # take the table's codes at the chosen entries, and every leg for a new table
    table = None
    try:
        table = pump_table.read()
    except pump_table.TableError:
        if not plant_only:
            raise

    def codes_for(chosen):
        codes = sorted(table[b, n] for n, b in chosen.items()) if table else [8]
        middle = codes[len(codes) // 2]
        return (set(codes) | set(LEGS) if plant_only else set(codes)), middle

    # One ngspice run a worker. A failed run cancels the runs still queued.
    pool = ThreadPoolExecutor(max_workers=spice.workers())
    try:
        return figures(cfg, pool, table, codes_for, plant_only)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def figures(cfg, pool, table, codes_for, plant_only):
    data = measure_plant(cfg, codes_for, pool, every_band=plant_only)
    path = Path(cfg["dir"]) / "plant.json"
    plant = Plant.from_dict(data)
    plant.save(path)
    progress(f"plant saved to {path}")
    if plant_only:
        return 0

    # Start the noise runs from a thread of their own, which only queues runs on the pool and
    # waits for them, then work out the loop figures while they run.
    noise = ThreadPoolExecutor(max_workers=1)
    jitter = noise.submit(jitter_figures, cfg, plant, pool)
    noise.shutdown(wait=False)

    # find the bandwidth and phase margin at every N
    rows = analysis.loop_figures(plant, table)
    for row in rows:
        progress(f"N {row['n']}: band {row['band']}, code {row['code']}, vlock {row['vlock']:.4f} V, "
                 f"Kvco {row['kvco'] / 1e9:.3f} GHz/V, Icp {row['icp'] * 1e6:.2f} uA, "
                 f"bandwidth {row['bw'] / 1e6:.2f} MHz, margin {row['pm']:.1f} deg")
    low = min(rows, key=lambda r: r["bw"])
    high = max(rows, key=lambda r: r["bw"])
    worst_pm = min(rows, key=lambda r: r["pm"])

    # relock at every N, both leakage signs and every return phase
    relocks = relock_figures(plant, rows)

    # jitter at the 2 GHz output, an estimate from simulated sensitivities and device noise
    jitter = jitter.result()

    figure("bw_min_mhz", low["bw"] / 1e6)
    figure("bw_max_mhz", high["bw"] / 1e6)
    figure("pm_min_deg", worst_pm["pm"])
    figure("relock_ns", relocks["relock"] * 1e9 if np.isfinite(relocks["relock"]) else 1e4)
    figure("codes_held", int(relocks["codes_held"]), "{:d}")
    for name, value in jitter.items():
        figure(name, value)
    print_case("bwmin", low)
    print_case("bwmax", high)
    print_case("pmmin", worst_pm)
    slowest = relocks["worst"]
    figure("relock_worst_n", slowest.n, "{:d}")
    figure("relock_worst_offset_ps", slowest.offset * 1e12)
    figure("relock_worst_leakage_na", slowest.leakage * 1e9)
    figure("relock_missed", relocks["missed"], "{:d}")
    figure("pump_off_ns", relocks["pump_off"] * 1e9)
    figure("hold_ns", relocks["hold"] * 1e9)
    figure("first_error_min_ps", relocks["first_error_min"] * 1e12)
    figure("first_error_max_ps", relocks["first_error_max"] * 1e12)
    figure("r_kohm", plant.r / 1e3)
    figure("c1_pf", plant.c1 * 1e12)
    figure("c2_pf", plant.c2 * 1e12)
    figure("vset_v", plant.vset)
    figure("pulse_gain", plant.pulse_gain())
    figure("static_offset_ps", plant.static_offset() * 1e12)
    figure("pfd_reset_ps", plant.reset * 1e12)
    figure("guard_ps", plant.guard * 1e12)
    figure("divider_delay_ps", plant.divider_delay * 1e12)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
