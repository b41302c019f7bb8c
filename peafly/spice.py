# ngspice runs

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
MODELS = "$PDK_ROOT/asap7/models/ngspice/7nm_{}.pm"


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings from the sign-off environment. Every setting must be there: a default
    would run a corner other than the one signoff names."""
    env = os.environ
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "RES_SCALE",
             "CAP_SCALE", "WIRE_CAP")
    missing = [f"SIGNOFF_{name}" for name in names if not env.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": env["SIGNOFF_CORNER"],
        "process": env["SIGNOFF_PROCESS"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "res_scale": float(env["SIGNOFF_RES_SCALE"]),
        "cap_scale": float(env["SIGNOFF_CAP_SCALE"]),
        "wire_cap": float(env["SIGNOFF_WIRE_CAP"]),
        "header": Path(env["SIGNOFF_HEADER"]),
        "netlist": Path(env["SIGNOFF_NETLIST"]),
        "dir": Path(env["SIGNOFF_DIR"]),
    }


def workers(limit=3):
    """Parallel ngspice runs a bench may start, one thread each."""
    value = os.environ.get("PEAFLY_JOBS")
    if value:
        return max(1, int(value))
    return max(1, min(limit, os.cpu_count() or 1))


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = os.path.expandvars(OSDI)
    if not Path(osdi).exists():
        raise SimulationError(f"device model library missing: {osdi}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def deck_text(title, body, header, netlist, includes=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(p).resolve()}" for p in includes]
    lines += [body.rstrip(), ".end", ""]
    return "\n".join(lines)


def run(name, title, body, cfg, includes=(), stop_time=None, timeout_points=None):
    """Run one deck in its own folder; return that folder.

    The deck's .control block writes what the bench reads. A run fails on any ngspice
    error, on a missing end time, or when the transient stops short of stop_time.
    """
    folder = Path(cfg["dir"]) / name
    write_spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(title, body, cfg["header"], cfg["netlist"], includes))
    log = folder / "ngspice.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, name, code, stop_time)
    return folder


# A singular matrix during gmin stepping is only a warning when the solve then succeeds.
ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|"
                    r"simulation\(s\) aborted|no such vector|doAnalyses: ", re.I | re.M)


def check_log(text, name, code=0, stop_time=None):
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}")
    bad = ERRORS.search(text)
    if bad:
        line = text[bad.start():].splitlines()[0]
        raise SimulationError(f"{name}: {line.strip()}")
    if stop_time is not None:
        reached = re.findall(r"^peafly_end\s*=\s*(\S+)", text, re.M)
        if not reached:
            raise SimulationError(f"{name}: no end time in the log")
        # the marker carries six significant digits
        if float(reached[-1]) < stop_time * (1 - 1e-5):
            raise SimulationError(f"{name}: stopped at {reached[-1]} s of {stop_time} s")


def end_marker():
    """Control lines that print the last time point, which check_log compares."""
    return "let peafly_last = time[length(time)-1]\necho \"peafly_end = $&peafly_last\""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with 'set wr_singlescale'."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out


def parallel(jobs, limit=3):
    """Run callables on worker threads, each of which starts one ngspice."""
    with ThreadPoolExecutor(max_workers=workers(limit)) as pool:
        futures = [pool.submit(j) for j in jobs]
        return [f.result() for f in futures]


def figure(name, value, fmt="{:.6g}"):
    """Print one figure in the form signoff reads."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    """CPU time of this process and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_main(main, name):
    """Run a bench's main, print its CPU and wall time as cpu_s and wall_s, and exit 1 on any failure."""
    start = time.monotonic()
    try:
        code = main()
    except Exception as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    figure("cpu_s", cpu_seconds())
    figure("wall_s", time.monotonic() - start)
    sys.exit(code or 0)
