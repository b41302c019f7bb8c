#!/usr/bin/env python3
# Pump code table from three corners

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis, table as pump_table      # noqa: E402
from model.plant import BANDS, RATIOS, Plant, PlantError   # noqa: E402

CORNERS = ("tt", "ss", "ff")
CONFIG = "signoff/peafly.toml"


def measure(corner, out):
    """Run the model bench's block measurements at one corner; return its plant file."""
    env = dict(os.environ, PEAFLY_MODEL_PLANT_ONLY="1", PEAFLY_JOBS="1")
    folder = out / corner
    print(f"measuring the plant at {corner} (signoff sim model --corner {corner})", flush=True)
    code = subprocess.call(["signoff", "sim", CONFIG, "model", "--corner", corner,
                            "--out", str(folder)], cwd=ROOT, env=env,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = folder / "spec" / "model" / corner / "command.log"
    plant = folder / "spec" / "model" / corner / "plant.json"
    text = log.read_text(errors="replace") if log.exists() else ""
    if "plant saved" not in text or "bench failed" in text:
        raise SystemExit(f"the model bench at {corner} did not save its plant (exit {code}); see {log}")
    return plant


def table_from_plants(plants):
    """Code of every (band, N) entry. An entry is sized over the corners whose search picks
    that band at N, and otherwise over the corner whose pick at N is the nearest band."""
    chosen = {c: analysis.chosen_bands(p) for c, p in plants.items()}
    table = {}
    for n in RATIOS:
        for band in range(BANDS):
            users = [c for c in plants if chosen[c][n] == band]
            if not users:
                users = [min(plants, key=lambda c: (abs(chosen[c][n] - band), CORNERS.index(c)
                                                    if c in CORNERS else 0))]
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
    for corner, plant in plants.items():
        data = plant.to_dict()
        data["notes"] = dict(data["notes"], generated="by scripts/pump_table.py from the model "
                             f"bench's block runs at {corner}; do not edit")
        (model_dir / f"plant_{corner}.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Generate the pump code table")
    parser.add_argument("--plants", type=Path,
                        help="folder holding plant_tt.json, plant_ss.json and plant_ff.json "
                             "to use instead of new block runs")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pump_table")
    args = parser.parse_args()

    plants = {}
    for corner in CORNERS:
        path = args.plants / f"plant_{corner}.json" if args.plants else measure(corner, args.out)
        try:
            plants[corner] = Plant.load(path)
        except PlantError as error:
            raise SystemExit(f"plant of {corner}: {error}")
        print(f"plant of {corner} read from {path}", flush=True)

    table = table_from_plants(plants)
    write(table, plants, ROOT / "model", ROOT / "rtl")
    for corner, plant in plants.items():
        rows = analysis.loop_figures(plant, table)
        widths = [r["bw"] / 1e6 for r in rows]
        print(f"{corner}: bandwidth {min(widths):.2f} to {max(widths):.2f} MHz, "
              f"margin at least {min(r['pm'] for r in rows):.1f} deg", flush=True)
    print("wrote model/pump_table.csv, rtl/pump_table.svh and the three plants", flush=True)


if __name__ == "__main__":
    main()
