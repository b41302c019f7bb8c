# Wire-load margins table

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "peafly.toml"
SUMMARY = ROOT / "doc" / "margins_summary.md"

BENCHES = ("cp", "div", "vco", "power", "model", "loop", "duty", "switching")
CORNERS = ("tt", "ss", "ff")
LOADS = {"w015": 0.15e-15, "w030": 0.3e-15}
LOAD_NAMES = {"w015": "0.15 fF", "w030": "0.30 fF"}
NOT_CIRCUIT = ("logic", "flow")

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
EXIT = re.compile(r"^exit (\d+)\s*$", re.M)
COMMIT = re.compile(r"^commit (\S+)\s*$", re.M)
WIRE = re.compile(r"^wire_cap (\S+)\s*$", re.M)
CPU = re.compile(r"^cpu ([\d.]+) ([\d.]+)\s*$", re.M)
FAILURE = re.compile(r"^\w+ bench failed: (.*)$", re.M)
VERDICT = re.compile(r"^row (\w+), (\w+)", re.M)

# Design figures that the review table relies on. A limit here is a design target of the plan
# or the review, never a row of the specification, and "abs_max" names a figure of the same
# run that bounds the magnitude.
DESIGN = [
    {"label": "PFD reset pulse, longest", "figure": "cp.pfd_reset_ps", "unit": "ps",
     "max": 60, "source": "reset delay of 30 to 60 ps (design review, DR6)"},
    {"label": "PFD reset pulse, shortest", "figure": "cp.pfd_reset_min_ps", "unit": "ps",
     "min": 30, "source": "reset delay of 30 to 60 ps (design review, DR6)"},
    {"label": "Guard time", "figure": "cp.guard_ps", "unit": "ps",
     "max": 250, "source": "the guard ends a lone pulse within 250 ps (design review, DR5)"},
    {"label": "Divider restart, latest first fb edge", "figure": "div.restart_first_edge_max_ps",
     "unit": "ps", "abs_max": "div.restart_first_edge_limit_ps",
     "source": "first fb edge within the guard time less 40 ps (design review, C6)"},
    {"label": "Divider restart, earliest first fb edge", "figure": "div.restart_first_edge_min_ps",
     "unit": "ps", "abs_max": "div.restart_first_edge_limit_ps",
     "source": "first fb edge within the guard time less 40 ps (design review, C6)"},
    {"label": "Band overlap, least of the pairs carrying 2 to 4 GHz", "figure": "vco.overlap_2to4_min_pct",
     "unit": "%"},
    {"label": "Kvco of the band that gives 4 GHz", "figure": "vco.kvco_4g_ghz_per_v", "unit": "GHz/V",
     "max": 2.5, "source": "the plan's gain at 4 GHz (design review, B2)"},
    {"label": "VCO power at 4 GHz", "figure": "vco.power_4g_mw", "unit": "mW"},
    {"label": "Settling run, locked edges", "figure": "loop.settle_locked_cycles", "unit": "cycles"},
    {"label": "Transistor run, locked edges", "figure": "loop.tran_locked_cycles", "unit": "cycles"},
    {"label": "Static phase offset", "figure": "model.static_offset_ps", "unit": "ps"},
    {"label": "Jitter from the VCO", "figure": "model.jitter_vco_ps", "unit": "ps"},
    {"label": "Jitter from the pump", "figure": "model.jitter_pump_ps", "unit": "ps"},
    {"label": "Jitter from the PFD", "figure": "model.jitter_pfd_ps", "unit": "ps"},
    {"label": "Jitter from the divider", "figure": "model.jitter_div_ps", "unit": "ps"},
    {"label": "Jitter from R1", "figure": "model.jitter_r1_ps", "unit": "ps"},
    {"label": "Jitter from the adder", "figure": "model.jitter_adder_ps", "unit": "ps"},
    {"label": "Duty error mean, worst magnitude", "figure": "duty.dmode*_mean_pct", "unit": "%"},
    {"label": "Duty error sigma, worst", "figure": "duty.dmode*_sigma_pct", "unit": "%"},
]


class MarginError(ValueError):
    pass


def spec_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    config = Path(config)
    if not config.exists():
        raise MarginError(f"{config}: missing")
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += spec_rows(ROOT / name if not Path(name).is_absolute() else Path(name))
    for row in data.get("spec", []):
        if "figure" not in row or ("min" in row) == ("max" in row):
            raise MarginError(f"{config}: row {row.get('name')} needs a figure and one limit")
        rows.append(row)
    return rows


def read_figures(log):
    """Figures of one bench log, the last print of each name winning."""
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MarginError(f"{log}:{number}: figure {match[1]} is not a number: {match[2]!r}")
        figures[match[1]] = value
    return figures


def read_run(path, bench, load):
    """Commit, CPU time, exit code and figures of one saved run."""
    path = Path(path)
    text = path.read_text(errors="replace")
    for pattern, what in ((COMMIT, "commit"), (WIRE, "wire_cap"), (EXIT, "exit"), (CPU, "cpu")):
        if not pattern.search(text):
            raise MarginError(f"{path}: no {what} line")
    wire = float(WIRE.search(text)[1])
    if abs(wire - LOADS[load]) > 1e-18:
        raise MarginError(f"{path}: wire_cap {wire:g} in a {load} run")
    cpu = CPU.findall(text)[-1]
    run = {"commit": COMMIT.search(text)[1], "exit": int(EXIT.findall(text)[-1]),
           "cpu_s": float(cpu[0]) + float(cpu[1]), "figures": {}, "failure": "",
           "missed": [name for name, verdict in VERDICT.findall(text) if verdict == "missed"]}

    # Take figures only from a bench that ran to its end, where it prints cpu_s and wall_s,
    # because a bench that stopped early leaves a partial set.
    logs = sorted(path.with_suffix("").glob(f"spec/{bench}/*/command.log"))
    if len(logs) > 1:
        raise MarginError(f"{path}: {len(logs)} bench logs under {path.with_suffix('')}, expected 1")
    figures = read_figures(logs[0]) if logs else {}
    complete = "cpu_s" in figures and "wall_s" in figures
    if complete:
        run["figures"] = figures
    elif run["exit"] == 0:
        raise MarginError(f"{path}: exit 0 but the bench log has no complete set of figures")
    else:
        found = FAILURE.findall(logs[0].read_text(errors="replace")) if logs else []
        run["failure"] = found[-1].strip() if found else "no bench log" if not logs else ""
    return run


def runs_in(folder):
    """Every saved run in folder, keyed by (bench, corner, load)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginError(f"{folder}: no such folder")
    runs = {}
    for path in sorted(folder.glob("*.txt")):
        parts = path.stem.split(".")
        if len(parts) != 3 or parts[0] not in BENCHES or parts[1] not in CORNERS or parts[2] not in LOADS:
            continue
        runs[tuple(parts)] = read_run(path, parts[0], parts[2])
    if not runs:
        raise MarginError(f"no margin runs in {folder}")
    return runs


def value_of(run, name):
    """One figure of a run; a pattern with * takes the largest magnitude of its matches."""
    if "*" not in name:
        return run["figures"].get(name)
    pattern = re.compile("^" + re.escape(name).replace(r"\*", r"\w+") + "$")
    found = [v for k, v in run["figures"].items() if pattern.match(k)]
    return max(found, key=abs) if found else None


def margin(value, item, run):
    """Distance to the limit, positive when met."""
    if "max" in item:
        return item["max"] - value
    if "min" in item:
        return value - item["min"]
    if "abs_max" in item:
        bound = value_of(run, item["abs_max"].split(".", 1)[1])
        return None if bound is None else bound - abs(value)
    return None


def limit_text(item):
    """The limit as printed; an empty string when there is none."""
    if "max" in item:
        return f"≤ {item['max']:g}"
    if "min" in item:
        return f"≥ {item['min']:g}"
    if "abs_max" in item:
        return f"\\|x\\| ≤ {item['abs_max'].split('.', 1)[1]}"
    return ""


def number(value):
    return f"{value:.4g}"


def cell(runs, item, corner, load):
    """Figure and margin at one corner and load, or why there is none."""
    bench, name = item["figure"].split(".", 1)
    run = runs.get((bench, corner, load))
    if run is None:
        return None, None, "not run"
    if not run["figures"]:
        return None, None, f"failed (exit {run['exit']})"
    value = value_of(run, name)
    if value is None:
        return None, None, "not printed"
    applies = "corners" not in item or corner in item["corners"]
    return value, (margin(value, item, run) if applies else None), number(value)


def row_line(runs, item, label, corner):
    bench = item["figure"].split(".", 1)[0]
    low, low_margin, low_text = cell(runs, item, corner, "w015")
    high, high_margin, high_text = cell(runs, item, corner, "w030")
    has_limit = any(k in item for k in ("max", "min", "abs_max"))
    applies = "corners" not in item or corner in item["corners"]

    def margin_text(value, text, amount):
        if not has_limit:
            return "no limit"
        if not applies:
            return "no limit at " + corner
        if value is None:
            return text
        if amount is None:
            return "bound not printed"
        return number(amount) + ("" if amount >= 0 else " (missed)")

    move = f"{high - low:+.4g}" if low is not None and high is not None else "none"
    names = f"{bench}.{corner}.w015, {bench}.{corner}.w030"
    return (f"| {label} | {corner} | {low_text} | {margin_text(low, low_text, low_margin)} | "
            f"{high_text} | {margin_text(high, high_text, high_margin)} | {move} | {names} |")


def source(bench):
    return "model, from blocks simulated in its own run" if bench == "model" else "schematic"


def markdown(runs, rows, summary):
    lines = ["# Margins at doubled wire loads", "",
             "Generated by scripts/margins_table.py from the runs of `make margins`; do not edit. "
             "The paragraph under Sensitivity is kept in doc/margins_summary.md.", "",
             "Every local net of the IP carries an estimated wire load of `wire_cap`, 0.15 fF in every "
             "corner. Because no analog block is drawn, the layout step is this sensitivity report: every "
             "bench is run with `--at wire_cap=0.3e-15` beside its run at the default load, and the tables "
             "give each figure at both loads, its margin to the limit and the move. A margin is the distance "
             "to the limit in the figure's unit, positive when met. The move is the figure at 0.30 fF less "
             "the figure at 0.15 fF. Each figure names its two runs, listed with their commit and source "
             "under Runs. A run that failed is printed with its exit status, and a run that was not made "
             "is printed as not run.", "",
             "## Sensitivity", "", summary.strip(), ""]

    # rows of the specification
    lines += ["## Rows of the specification", "",
              "| Row | Corner | 0.15 fF | Margin | 0.30 fF | Margin | Move | Runs |",
              "|---|---|---|---|---|---|---|---|"]
    skipped = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench in NOT_CIRCUIT:
            skipped.append(row)
            continue
        unit = f" ({row['unit']})" if row.get("unit") else ""
        label = f"{row['name']}{unit}, {limit_text(row)}"
        for corner in CORNERS:
            lines.append(row_line(runs, row, label, corner))
    lines += ["", "Rows that no wire load bears on, because they judge the RTL or the flow, are not run "
              "here: " + ", ".join(r["name"] for r in skipped) + ".", ""]

    # design figures of the review table
    lines += ["## Design figures", "",
              "These figures carry no row of the specification. A limit given here is the design target "
              "named beside it.", "",
              "| Figure | Corner | 0.15 fF | Margin | 0.30 fF | Margin | Move | Runs |",
              "|---|---|---|---|---|---|---|---|"]
    targets = []
    for item in DESIGN:
        label = f"{item['label']} ({item['unit']})" + (f", {limit_text(item)}" if limit_text(item) else "")
        for corner in CORNERS:
            lines.append(row_line(runs, item, label, corner))
        if "source" in item:
            targets.append(f"- {item['label']}: {item['source']}.")
    lines += ["", "Design targets:", "", *targets, ""]

    # runs
    lines += ["## Runs", "",
              "| Run | Bench | Corner | Load | Commit | Source | Result | CPU (min) |",
              "|---|---|---|---|---|---|---|---|"]
    for bench in BENCHES:
        for corner in CORNERS:
            for load in LOADS:
                run = runs.get((bench, corner, load))
                name = f"{bench}.{corner}.{load}"
                if run is None:
                    lines.append(f"| {name} | {bench} | {corner} | {LOAD_NAMES[load]} | none | "
                                 f"{source(bench)} | not run | none |")
                    continue
                result = f"exit {run['exit']}" if run["figures"] else f"failed (exit {run['exit']})"
                if run["missed"]:
                    result += ", missed " + ", ".join(run["missed"])
                if run["failure"]:
                    result += ": " + run["failure"].replace("|", "/")
                lines.append(f"| {name} | {bench} | {corner} | {LOAD_NAMES[load]} | {run['commit']} | "
                             f"{source(bench)} | {result} | {run['cpu_s'] / 60:.1f} |")
    lines += ["", "Each run is `signoff sim signoff/peafly.toml BENCH --corner CORNER --at wire_cap=LOAD "
              "--out build/margins/RUN`. `make margins` runs as many at once as `make test` runs benches, each "
              "with its two ngspice runs, so ngspice never has more runs than cores. The CPU time is that of the "
              "command and every process it waited for.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: margins_table.py RUN_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    folder, out = Path(argv[1]), Path(argv[2])
    try:
        print(f"# reading margin runs in {folder}", file=sys.stderr)
        runs = runs_in(folder)
        print(f"# {len(runs)} runs, {sum(not r['figures'] for r in runs.values())} without figures",
              file=sys.stderr)
        rows = spec_rows()
        if not SUMMARY.exists():
            raise MarginError(f"{SUMMARY}: missing")
        out.write_text(markdown(runs, rows, SUMMARY.read_text()))
    except (MarginError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"margins_table: {error}", file=sys.stderr)
        return 1
    print(f"# wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
