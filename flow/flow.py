# Controller through the OpenROAD flow

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from peafly import flow_reports, spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "asap7/peafly_ctrl/base"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]


def progress(text):
    print(f"[flow] {text}", flush=True)


def threads():
    # CI starts the flow after every other bench, so it gives the flow its own, larger count.
    name = "PEAFLY_FLOW_THREADS" if "PEAFLY_FLOW_THREADS" in os.environ else "PEAFLY_JOBS"
    value = os.environ.get(name, "2")
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"{name} is not a thread count: {value!r}")
    return int(value)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read(path):
    if not path.is_file():
        raise FileNotFoundError(f"flow report missing: {path}")
    return path.read_text()


def run_steps(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FileNotFoundError(f"no OpenROAD flow at FLOW_HOME={flow_home!r}")
    missing = [tool for tool in ("make", "openroad", "yosys") if shutil.which(tool) is None]
    if missing:
        raise FileNotFoundError(f"missing tools: {', '.join(missing)}")

    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={threads()}"]
    log = work / "flow.log"
    with log.open("w") as output:
        for step in STEPS:
            progress(f"{step}, log in {log}")
            cpu, wall = child_cpu(), time.monotonic()
            done = subprocess.run(command + [step], cwd=work, stdout=output, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise RuntimeError(f"flow step {step} failed with exit code {done.returncode}, see {log}")
            progress(f"{step} done, {child_cpu() - cpu:.0f} s CPU, {time.monotonic() - wall:.0f} s wall")


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    slacks = flow_reports.corner_slacks(read(reports / "6_corner_slack.rpt"))
    violations = flow_reports.route_violations(read(logs / "5_2_route.json"),
                                               read(reports / "5_route_drc.rpt"))
    size = flow_reports.design_size(read(logs / "6_report.json"))
    return slacks, violations, size


def bench_figures(slacks, violations, size):
    """The bench's figures, slack in ns from the reports' ps."""
    return {
        "setup_slack_slow_ns": slacks[("slow", "max")] / 1000,
        "hold_slack_slow_ns": slacks[("slow", "min")] / 1000,
        "setup_slack_fast_ns": slacks[("fast", "max")] / 1000,
        "hold_slack_fast_ns": slacks[("fast", "min")] / 1000,
        "route_violations": violations,
        "cells": size["cells"],
        "area_um2": size["area_um2"],
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_steps(work)
    slacks, violations, size = figures(work)

    for name, value in bench_figures(slacks, violations, size).items():
        spice.figure(name, value)
    progress(f"layout in {work / 'results' / DESIGN / '6_final.gds'}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "flow")
