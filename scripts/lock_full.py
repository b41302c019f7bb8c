# Whole-transistor lock at tt

import json
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop as bench                      # noqa: E402
from model import loop as linear                       # noqa: E402
from peafly import cp_measure, measure, spice, vco_char  # noqa: E402
from peafly.spice import progress                       # noqa: E402

LOOP_BLOCKS = ["bias", "cp", "lpf", "vco", "div", "pfd"]
OUT = ROOT / "build" / "lock_full"


def typical_corner():
    """The tt corner of the locked limits, written as a header and netlist for ngspice."""
    limits = tomllib.loads((ROOT / "signoff" / "peafly.limits.toml").read_text())
    tt = next(c for c in limits["corner"] if c["name"] == "tt")
    OUT.mkdir(parents=True, exist_ok=True)
    header = OUT / "header.spice"
    lines = ["* tt", f".include {os.path.expandvars(spice.MODELS.format('TT'))}",
             f".temp {tt['temp']}", f".param vdd={tt['vdd']}"]
    lines += [f".param {k}={v}" for k, v in tt["params"].items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = OUT / "cells.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{b}.spice").read_text() for b in LOOP_BLOCKS))
    return {"name": "tt", "process": "tt", "vdd": tt["vdd"], "temp": tt["temp"],
            "res_scale": tt["params"]["res_scale"], "cap_scale": tt["params"]["cap_scale"],
            "wire_cap": tt["params"]["wire_cap"], "header": header, "netlist": netlist, "dir": OUT}


def device_count(cfg):
    text = Path(cfg["netlist"]).read_text() + (ROOT / "ip" / "peafly_loop.spice").read_text()
    per_block = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            per_block[current] = {"devices": 0, "instances": []}
        elif words[0][0] in "Nn" and current:
            per_block[current]["devices"] += 1
        elif words[0][0] in "Xx" and current:
            per_block[current]["instances"].append(words[-1])

    def total(name):
        block = per_block[name]
        return block["devices"] + sum(total(i) for i in block["instances"])

    return total("peafly_loop")


def main():
    cfg = typical_corner()
    vdd = cfg["vdd"]
    n = bench.RATIO["tt"]
    target = n * bench.F_REF
    band, _ = vco_char.find_vctrl(cfg, target, OUT / "find")
    coef = bench.fit_oscillator(cfg, band, OUT / "fit")
    vset, _ = bench.preset_voltage(cfg)
    vlock = bench.lock_voltage(coef, target, vdd)
    kvco = abs(np.polyval(np.polyder(coef[::-1]), vlock))
    r, c1, c2 = bench.filter_values(cfg)
    unit = cp_measure.current_at(bench.run_static(cfg, 8), vlock) / 8
    code = int(np.clip(round(linear.icp_for_bandwidth(kvco, n, bench.BANDWIDTH, r, c1, c2) / unit),
                       1, 31))
    plan = linear.Loop(code * unit, kvco, n, r, c1, c2)
    drift = (np.polyval(coef[::-1], vset) - target) / target
    duration = linear.settling_time(plan, bench.STEP, drift, window=10e-12) + 40e-9
    progress(f"band {band}, code {code}, vset {vset:.3f} V, run {duration*1e9:.0f} ns")

    # preset, then release the pump and the divider on the first reference edge
    start = 1.0e-9
    edges = start + bench.T_REF * np.arange(int(duration / bench.T_REF) + 2)
    refs = np.concatenate([[start], edges[1:] - bench.STEP])
    stop = refs[-1] + bench.T_REF / 2
    began = time.time()
    cpu0 = spice.cpu_seconds()
    wave = bench.transistor_deck(cfg, band, n, code, vset, refs, stop, "lock_full",
                                 preset_until=start)
    cpu = spice.cpu_seconds() - cpu0
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")[1:]
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb)
    locked = measure.locked_cycles(errors)
    result = {"corner": "tt", "ratio": n, "band": band, "icp_code": code,
              "devices": device_count(cfg), "simulated_ns": stop * 1e9,
              "cpu_minutes": cpu / 60, "wall_minutes": (time.time() - began) / 60,
              "locked_cycles": locked, "final_error_ps": float(errors[-1] * 1e12)}
    (OUT / "result.json").write_text(json.dumps(result, indent=1))
    np.savez_compressed(OUT / "lock_full.npz", **wave)
    for k, v in result.items():
        print(f"{k} = {v}")
    return 0 if locked >= 10 else 1


if __name__ == "__main__":
    sys.exit(main())
