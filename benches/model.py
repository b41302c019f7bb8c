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
LOCK_PAIR = 0.012       # V either side of the first lock estimate, at the short hold
CLOSE = 0.004           # V, a point this near one already measured is skipped
LOCK_STEP = 0.012       # V between the three points of the lock run about each estimate
CHECK_STEP = 0.006      # V either side of each final lock voltage in the check run
# After a step the frequency settles in about a nanosecond: at ff, 1 % off 0.15 ns after a
# band change, 0.03 % after 0.9 ns and within 0.01 % after 1.15 ns; 0.2 % off after a 12 mV
# step and under 0.01 % after 0.7 ns, the same at each step of a sweep. A point of the lock
# and check runs is counted over COUNT_TIME, a cycle or more, after its settling time.
SETTLE_BAND = 1.2e-9    # after the start, a band change or a step of more than 1.5 LOCK_STEP
SETTLE_STEP = 0.7e-9    # after a shorter step
COUNT_TIME = 0.6e-9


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


def settle_times(points):
    """Settling time of each (band, vctrl) point of a settled run."""
    times = []
    for k, (b, v) in enumerate(points):
        far = k == 0 or b != points[k - 1][0] or abs(v - points[k - 1][1]) > 1.5 * LOCK_STEP
        times.append(SETTLE_BAND if far else SETTLE_STEP)
    return times


def settled_run(pool, cfg, points, name):
    """Submit points as one VCO run in which each point is held until it has settled, then
    counted over COUNT_TIME, in the form of oscillator_runs."""
    if not points:
        return []
    settles = settle_times(points)
    holds = [t + COUNT_TIME for t in settles]
    return [(points, pool.submit(blocks.oscillator, cfg, *zip(*points), name, holds, settles))]


def lock_sweep(chosen, centres, low, high):
    """Points of a lock run: three LOCK_STEP apart about the centre of each N given, each
    band's points together and rising, a point within CLOSE of one kept left out."""
    per_band = {}
    for n, b in chosen.items():
        if n not in centres:
            continue
        kept = per_band.setdefault(b, [])
        for k in (-1, 0, 1):
            v = round(float(np.clip(centres[n] + k * LOCK_STEP, low, high)), 5)
            if all(abs(v - x) > CLOSE for x in kept):
                kept.append(v)
    return [(b, v) for b in sorted(per_band) for v in sorted(per_band[b])]


def outside_lock_run(plant, chosen):
    """The N whose lock voltage on the plant lies outside its band's lock-run points."""
    out = []
    for n, b in chosen.items():
        if b not in plant.band_lock:
            out.append(n)
            continue
        v = plant.band_lock[b][0]
        if not v[0] <= plant.lock_voltage(b, n) <= v[-1]:
            out.append(n)
    return out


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

    # a pair about each first estimate of the lock voltage, at the short hold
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
    near = oscillator_runs(pool, cfg, pairs, "vco_near")
    statics = [pool.submit(blocks.pump_currents, cfg, code) for code in codes]
    collect(near, curves)

    # Three points about each estimate from the curve so far, in one run, each held until it
    # has settled. The slope at lock comes from them alone, because points of runs with other
    # histories differ by up to 0.3 %, a large share of a 12 mV step.
    centres = {n: estimate_lock(list(curves[b]), list(curves[b].values()), n * F_REF)
               for n, b in chosen.items()}
    lock = {}
    collect(settled_run(pool, cfg, lock_sweep(chosen, centres, low, high), "vco_lock"), lock)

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

    parts = {
        "filter": {"r": r, "c1": c1, "c2": c2},
        "vco": {"vset": vset, "window": [low, high]},
        "pump": {"vctrl": levels, "codes": pump, "leakage": leak,
                 "charge_error": np.asarray(errors).tolist(), "charge": np.asarray(charges).tolist(),
                 "charge_code": charge_code, "charge_vctrl": charge_vctrl},
        "pfd": {"reset": reset, "guard": guard},
        "divider": {"delay": delay, "ctlclk_delay": ctl_delay, "fb_high": fb_high},
    }
    data = plant_data(cfg, parts, curves, lock)

    # a lock voltage outside its band's lock points is measured once more about it
    plant = Plant.from_dict(data)
    again = outside_lock_run(plant, chosen)
    if again:
        bands = {chosen[n] for n in again}
        progress("lock voltage outside the lock run at " + ", ".join(f"N {n}" for n in again)
                 + "; bands " + ", ".join(str(b) for b in sorted(bands)) + " again")
        centres = {n: plant.lock_voltage(b, n) for n, b in chosen.items() if b in bands}
        redo = {}
        collect(settled_run(pool, cfg, lock_sweep(chosen, centres, low, high), "vco_lock_again"), redo)
        lock.update(redo)
        data = plant_data(cfg, parts, curves, lock)
        still = outside_lock_run(Plant.from_dict(data), chosen)
        if still:
            progress("lock voltage still outside the lock run at " + ", ".join(f"N {n}" for n in still))
    return data


def plant_data(cfg, parts, curves, lock):
    """The plant file's contents: the block figures in parts, the oscillator's points in
    curves and those of its lock run in lock, each {band: {vctrl: frequency}}."""
    bands = {}
    for b in range(BANDS):
        bands[str(b)] = {"vctrl": sorted(curves[b]), "freq": [curves[b][v] for v in sorted(curves[b])]}
        if b in lock:
            bands[str(b)]["lock"] = {"vctrl": sorted(lock[b]),
                                     "freq": [lock[b][v] for v in sorted(lock[b])]}
    return {
        "format": FORMAT,
        "notes": {"about": f"measured plant of peafly at corner {cfg['name']}, written by "
                           "benches/model.py from ngspice runs of the blocks in that run",
                  "leakage": "magnitude at mid-window with the pump off; the model runs both signs"},
        "corner": {k: cfg[k] for k in ("name", "process", "vdd", "temp", "res_scale",
                                       "cap_scale", "wire_cap")},
        **parts,
        "vco": dict(parts["vco"], bands=bands),
    }


def check_pair(row, low, high):
    """The two control voltages of a row's check, CHECK_STEP either side of its lock voltage
    and inside the window low to high."""
    return tuple(round(float(np.clip(row["vlock"] + k * CHECK_STEP, low, high)), 5) for k in (-1, 1))


def check_sweep(rows, low, high):
    """Points of the check run: each row's check pair, in N order."""
    return [(row["band"], v) for row in rows for v in check_pair(row, low, high)]


def kvco_checks(rows, measured, low, high):
    """Kvco of each row against the slope between its two check points, measured as
    {band: {vctrl: frequency}}. error is the model's Kvco over the measured one, less one, in %."""
    out = []
    for row in rows:
        points = measured.get(row["band"], {})
        a, b = check_pair(row, low, high)
        if a not in points or b not in points or not b > a:
            raise MeasureError(f"no check pair about {row['vlock']:.4f} V in band {row['band']} "
                               f"at N {row['n']}")
        run = (points[a] - points[b]) / (b - a)
        if not run > 0:
            raise MeasureError(f"frequency does not fall from {a:.4f} to {b:.4f} V at N {row['n']}")
        out.append({"n": row["n"], "model": row["kvco"], "run": run, "low": a, "high": b,
                    "error": 100 * (row["kvco"] / run - 1)})
    if not out:
        raise MeasureError("no lock points to check")
    return out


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

    # Kvco measured CHECK_STEP either side of each final lock voltage, in one run
    check_points = check_sweep(rows, *plant.window)
    check = settled_run(pool, cfg, check_points, "vco_check")

    # relock at every N, both leakage signs and every return phase
    relocks = relock_figures(plant, rows)

    # jitter at the 2 GHz output, an estimate from simulated sensitivities and device noise
    jitter = jitter.result()

    measured = {}
    collect(check, measured)
    checks = kvco_checks(rows, measured, *plant.window)
    for c in checks:
        progress(f"N {c['n']}: Kvco {c['model'] / 1e9:.3f} GHz/V in the model, {c['run'] / 1e9:.3f} GHz/V "
                 f"from {c['low']:.4f} to {c['high']:.4f} V in one run ({c['error']:+.1f} %)")
    worst_check = max(checks, key=lambda c: abs(c["error"]))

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
    figure("kvco_lock_error_pct", abs(worst_check["error"]))
    figure("kvco_lock_error_n", worst_check["n"], "{:d}")
    figure("kvco_lock_model_ghz_per_v", worst_check["model"] / 1e9)
    figure("kvco_lock_run_ghz_per_v", worst_check["run"] / 1e9)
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
