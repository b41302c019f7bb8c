#!/usr/bin/env python3
# Pump code table from the three corners and the four crossings

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import plain_config                                  # noqa: E402
from model import analysis, table as pump_table      # noqa: E402
from model.plant import BANDS, RATIOS, Plant, PlantError   # noqa: E402

# Each case: the corner fields of its plant. The table is sized over the three corners and
# the four crossings of the specification's ranges.
CASES = {
    "tt": {"process": "tt", "temp": 25, "vdd": 0.70, "res_scale": 1.0, "cap_scale": 1.0},
    "ss": {"process": "ss", "temp": 125, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "ff": {"process": "ff", "temp": -40, "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8},
    "ss_cold": {"process": "ss", "temp": -40, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "ff_hot_low": {"process": "ff", "temp": 125, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8},
    "ss_passives_low": {"process": "ss", "temp": 125, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8},
    "ff_passives_high": {"process": "ff", "temp": -40, "vdd": 0.735, "res_scale": 1.2, "cap_scale": 1.2},
}
RUNS = {
    "tt": ["--corner", "tt"],
    "ss": ["--corner", "ss"],
    "ff": ["--corner", "ff"],
    "ss_cold": ["--corner", "ss", "--at", "temp=-40"],
    "ff_hot_low": ["--corner", "ff", "--at", "temp=125", "--at", "vdd=0.665"],
    "ss_passives_low": ["--corner", "ss", "--at", "res_scale=0.8", "--at", "cap_scale=0.8"],
    "ff_passives_high": ["--corner", "ff", "--at", "res_scale=1.2", "--at", "cap_scale=1.2"],
}
def case_of(corner):
    """Name of the case whose corner fields a plant's corner section holds, or None."""
    for name, fields in CASES.items():
        if all(k in corner for k in fields) and corner["process"] == fields["process"] and \
                all(abs(float(corner[k]) - v) < 1e-6 for k, v in fields.items() if k != "process"):
            return name
    return None


def measure(out):
    """Run the model bench's block measurements at every case, side by side with one ngspice
    run each; return {case: plant file}."""
    config = plain_config.write(out / "plain.toml")
    env = dict(os.environ, PEAFLY_MODEL_PLANT_ONLY="1", PEAFLY_JOBS="1")
    jobs = {}
    for case, args in RUNS.items():
        folder = out / case
        print(f"measuring the plant of {case}: signoff sim model {' '.join(args)}", flush=True)
        jobs[case] = subprocess.Popen(["signoff", "sim", "-j", "1", str(config), "model", *args,
                                       "--out", str(folder)], cwd=ROOT, env=env,
                                      stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    found = {}
    for case, job in jobs.items():
        code = job.wait()
        logs = sorted((out / case / "spec" / "model").glob("*/command.log"))
        if len(logs) != 1:
            raise SystemExit(f"{len(logs)} model runs for {case} in {out / case} (exit {code})")
        text = logs[0].read_text(errors="replace")
        plant = logs[0].parent / "plant.json"
        if "plant saved" not in text or "bench failed" in text or not plant.exists():
            raise SystemExit(f"the model bench did not save its plant (exit {code}); see {logs[0]}")
        if case_of(json.loads(plant.read_text())["corner"]) != case:
            raise SystemExit(f"{plant} is not a plant of {case}")
        found[case] = plant
    return found


def table_from_plants(plants):
    """Code of every (band, N) entry. An entry is sized over the corners whose search picks
    that band at N, and otherwise over the corner whose pick at N is the nearest band."""
    chosen = {c: analysis.chosen_bands(p) for c, p in plants.items()}
    table = {}
    for n in RATIOS:
        for band in range(BANDS):
            users = [c for c in plants if chosen[c][n] == band]
            if not users:
                users = [min(plants, key=lambda c: (abs(chosen[c][n] - band), list(plants).index(c)))]
            loops = []
            for corner in users:
                plant = plants[corner]
                picked = chosen[corner][n]
                loop, vlock = analysis.linear_loop(plant, picked, n, 1)
                gain = plant.pulse_gain()
                loops.append((loop, lambda code, p=plant, v=vlock, g=gain: p.icp(code, v) * g))
            table[band, n] = analysis.code_for_corners(loops)
    return table


def write(table, plants, model_dir, rtl_dir):
    model_dir.mkdir(parents=True, exist_ok=True)
    rtl_dir.mkdir(parents=True, exist_ok=True)
    (model_dir / "pump_table.csv").write_text(pump_table.csv_text(table))
    (rtl_dir / "pump_table.svh").write_text(pump_table.svh_text(table))
    for case, plant in plants.items():
        data = plant.to_dict()
        data["notes"] = dict(data["notes"], generated="by scripts/pump_table.py from the model "
                             f"bench's block runs at {case}; do not edit")
        (model_dir / f"plant_{case}.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Generate the pump code table")
    parser.add_argument("--plants", type=Path,
                        help="folder holding plant_CASE.json of every case to use instead of "
                             "new block runs: " + ", ".join(CASES))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pump_table")
    args = parser.parse_args()

    paths = ({c: args.plants / f"plant_{c}.json" for c in CASES} if args.plants
             else measure(args.out))
    plants = {}
    for case in CASES:
        try:
            plants[case] = Plant.load(paths[case])
        except PlantError as error:
            raise SystemExit(f"plant of {case}: {error}")
        if case_of(plants[case].corner) != case:
            raise SystemExit(f"{paths[case]} is not a plant of {case}")
        print(f"plant of {case} read from {paths[case]}", flush=True)

    table = table_from_plants(plants)
    write(table, plants, ROOT / "model", ROOT / "rtl")
    for case, plant in plants.items():
        rows = analysis.loop_figures(plant, table)
        widths = [r["bw"] / 1e6 for r in rows]
        print(f"{case}: bandwidth {min(widths):.2f} to {max(widths):.2f} MHz, "
              f"margin at least {min(r['pm'] for r in rows):.1f} deg", flush=True)
    print("wrote model/pump_table.csv, rtl/pump_table.svh and the plants", flush=True)


if __name__ == "__main__":
    main()
