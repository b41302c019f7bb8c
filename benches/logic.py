# Logic bench

import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from peafly import logic_bench, spice  # noqa: E402

RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
WINDOW_BITS = 8
CASES = [
    "lock_n8", "lock_n12", "lock_n16",
    "end_band_bottom", "end_band_top",
    "band_choice_upper", "band_choice_lower",
    "calibration_fail", "slipping_loop",
    "ratio_change", "ref_loss_locked", "ref_loss_search",
    "ref_loss_returns_ss_n8", "ref_loss_returns_ff_n8", "ref_loss_returns_ff_n8_reversed",
    "reset_after_load", "register_errors",
]


def progress(text):
    print(f"[logic] {text}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise FileNotFoundError("no SystemVerilog in rtl/")
    return files


def prepare(work):
    """Icarus include folder with the pump table as one vector."""
    header = RTL / "pump_table.svh"
    include = work / "include"
    include.mkdir(parents=True, exist_ok=True)
    (include / "pump_table_flat.svh").write_text(logic_bench.flat_table(header.read_text()))
    return include


def reset_test(work, include):
    binary = work / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-DPEAFLY_FLAT_TABLE", f"-I{include}", "-s", "reset_tb",
               "-o", str(binary)] + [str(f) for f in sources()] + [str(BENCH / "reset_tb.sv")]
    subprocess.run(command, check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    for line in run.stdout.splitlines():
        if "output bits unknown" in line:
            progress(f"reset test, {line}")
    return logic_bench.reset_unknowns(run.stdout)


def run_cases(work, include, names):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = work / "build"
    runner.build(
        sources=sources() + [BENCH / "bench_top.sv"],
        hdl_toplevel="bench_top",
        includes=[include],
        defines={"PEAFLY_FLAT_TABLE": 1},
        parameters={"WINDOW_BITS": WINDOW_BITS},
        build_dir=build,
        timescale=("1ns", "1ps"),
        log_file=work / "build.log",
    )
    # the runner hands this process's path to the simulator's Python
    sys.path.insert(0, str(BENCH))
    outcomes = []
    for name in names:
        folder = work / "cases" / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        xml = folder / "results.xml"
        start = child_cpu()
        progress(f"case {name}")
        try:
            runner.test(
                hdl_toplevel="bench_top",
                test_module="cases",
                testcase=name,
                build_dir=build,
                test_dir=folder,
                results_xml=str(xml),
                extra_env={"LOGIC_RESULTS": str(folder)},
                seed=1,
                log_file=folder / "sim.log",
            )
        except Exception as error:  # a crashed simulator is a failed case
            progress(f"case {name} did not run to the end: {error}")
        record = folder / f"{name}.json"
        finished, passed = logic_bench.case_outcome(
            name,
            record.read_text() if record.exists() else None,
            xml.read_text() if xml.exists() else None,
        )
        if record.exists():
            for failure in json.loads(record.read_text()).get("failures", []):
                progress(f"case {name}: check failed: {failure}")
        progress(f"case {name}: {'passed' if passed else 'FAILED'}"
                 f"{'' if finished else ' (did not finish)'}, {child_cpu() - start:.1f} s CPU,"
                 f" log in {folder / 'sim.log'}")
        outcomes.append((finished, passed))
    return outcomes


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    names = sys.argv[1:] or CASES

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        progress(f"missing tools: {', '.join(missing)}")
        return 1
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        progress(f"cocotb is not installed: {error}")
        return 1

    include = prepare(work)
    progress("reset test in Icarus")
    unknowns = reset_test(work, include)

    progress(f"{len(names)} cases in Icarus with cocotb, windows of 2^{WINDOW_BITS} reference cycles")
    outcomes = run_cases(work, include, names)
    failures, cases = logic_bench.tally(outcomes)

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    progress(f"CPU time of the simulations: {child_cpu():.1f} s")
    return 0 if cases == len(names) else 1


if __name__ == "__main__":
    spice.bench_main(main, "logic")
