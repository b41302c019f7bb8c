# Load sampler regeneration

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from peafly import sampler_measure as sm  # noqa: E402
from peafly import spice  # noqa: E402

SAMPLER = "fa_sampler"

EDGE = 15e-12
SOURCE_OHMS = 200
CLOCK_START = 100e-12
CLOCK_FINS = 4
LOAD_FINS = 2

# Data source edge against the clock source edge. The metastable offset lay between -8 and
# -2 ps at tt, ss and ff with both the first and the present sizes.
BRACKET = (-40e-12, 40e-12)
BISECTION_STEPS = 40

# Offsets from 1e-15 to 1e-18 s. Larger offsets start the latch outside its small-signal
# range: at ss with 0.30 fF the decade from 1e-14 s added 12 % less time than the last one.
# Below 1e-18 s the step control's own spread takes over: at ss a change of rshunt moved
# the resolution time at 1e-19 s by 5 ps and the others by 0.4 ps or less.
DECADES = range(15, 19)

# The clock stays high to the end, so the master regenerates undisturbed. The last runs of
# the bisection take longest: at ss with 0.30 fF and the first sizes, q settled up to 273 ps
# after the clock edge.
STOP = CLOCK_START + 400e-12
MAX_STEP = 0.1e-12

# Tighten reltol to 1e-5. With the default 1e-3 the step control blurs the outcome at
# about 1e-19 s of offset: at ss a run 1e-19 s early of the metastable offset was not
# taken. The 10 Gohm from every node to ground (rshunt) lets the operating point with q held
# low solve at ff and -40 C, where it failed on a singular matrix at a device's thermal node.
OPTIONS = ".option method=trap reltol=1e-5 rshunt=1e10"

PHASE_STEP = 31.25e-12
# The decision flop samples the sampler through an XOR 4.2 steps after the sampler's clock at
# FREQ 16 at ss (0.15 fF), less about 0.8 step for the XOR and the flop's setup.
RESOLVE = 3.4 * PHASE_STEP
F_CLOCK = 2e9
F_DATA = 1e4


def junctions(fins):
    return f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def pwl(points):
    # the bisection ends 7e-23 s wide on an edge time of 1e-10 s, so print every digit
    return "pwl(" + " ".join(f"{t:.17g} {v:.6g}" for t, v in points) + ")"


def step_points(start, vdd):
    return [(0.0, 0.0), (start, 0.0), (start + EDGE, vdd)]


def inverter(name, a, y, fins):
    return [
        f"N{name}p {y} {a} vdd vdd pmos_lvt l=20n nfin={fins} {junctions(fins)}",
        f"N{name}n {y} {a} 0 0 nmos_lvt l=20n nfin={fins} {junctions(fins)}",
    ]


def deck_body(cfg, clock_points, data_points, stop=STOP):
    """The sampler with q low at the start, its clock through two inverters and its data
    through the source resistance, each from a PWL source."""
    lines = [OPTIONS, f"Vdd vdd 0 {cfg['vdd']}", ""]

    # clock and its complement from inverters
    lines += ["* clock", f"Vck ck_source 0 {pwl(clock_points)}", f"Rck ck_source ck_in {SOURCE_OHMS}"]
    lines += inverter("ckb", "ck_in", "ckb", CLOCK_FINS)
    lines += inverter("ck", "ckb", "ck", CLOCK_FINS)

    # data and the sampler
    lines += ["", "* data", f"Vd d_source 0 {pwl(data_points)}", f"Rd d_source d {SOURCE_OHMS}"]
    lines += ["", f"Xs vdd 0 d ck ckb q {SAMPLER}"]

    # decision flop input, 4 fins of gate
    lines += ["", "* decision flop input"]
    lines += inverter("load", "q", "qb", LOAD_FINS)

    # wire loads
    lines += ["", "* wire loads"]
    lines += [f"Cw{net} {net} 0 {{wire_cap}}" for net in ("ck_in", "ckb", "ck", "d", "q", "qb")]

    lines += [
        "",
        ".ic v(q)=0",
        ".save v(ck) v(q)",
        f".tran 0.01p {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        "wrdata waves.txt v(ck) v(q)",
        ".endc",
    ]
    return "\n".join(lines)


def run_offset(cfg, name, offset):
    """Run one data-to-clock offset; return (time, ck, q)."""
    vdd = cfg["vdd"]
    body = deck_body(cfg, step_points(CLOCK_START, vdd), step_points(CLOCK_START + offset, vdd))
    title = f"Sampler regeneration, data {offset * 1e12:+.6f} ps from the clock"
    folder = spice.run(name, title, body, cfg, stop_time=STOP)
    wave = spice.read_wrdata(folder / "waves.txt", ["ck", "q"])
    return wave["time"], wave["ck"], wave["q"]


def main():
    cfg = spice.corner()
    vdd = cfg["vdd"]
    spice.progress(f"corner {cfg['name']}, wire load {cfg['wire_cap'] * 1e15:.2f} fF")

    # find the metastable offset
    count = itertools.count(1)

    def captures(offset):
        _, _, q = run_offset(cfg, f"bisect{next(count):02d}", offset)
        return sm.final_level(q, vdd) == 1

    early, late = sm.bisect(captures, *BRACKET, BISECTION_STEPS)
    metastable = 0.5 * (early + late)
    spice.progress(f"metastable at {metastable * 1e12:+.9f} ps, bracket {(late - early):.2g} s")

    # a pair of runs at each decade, one each side
    jobs = []
    for decade in DECADES:
        step = 10.0 ** -decade
        jobs.append(lambda d=decade, s=step: run_offset(cfg, f"early{d}", early - s))
        jobs.append(lambda d=decade, s=step: run_offset(cfg, f"late{d}", late + s))
    runs = spice.parallel(jobs, limit=2)

    # resolution time of each pair, counted from the metastable offset
    offsets, times = [], []
    for index, decade in enumerate(DECADES):
        resolve = sm.resolution_time(runs[2 * index], runs[2 * index + 1], vdd)
        spice.progress(f"|dt| = 1e-{decade} s: resolved {resolve * 1e12:.2f} ps after the clock edge")
        offsets.append(10.0 ** -decade + 0.5 * (late - early))
        times.append(resolve)

    # time constant, window and MTBF at four phase steps
    tau, window = sm.fit_regeneration(offsets, times)
    years = sm.mtbf(tau, window, RESOLVE, F_CLOCK, F_DATA) / sm.SECONDS_PER_YEAR
    spice.figure("tau_ps", tau * 1e12)
    spice.figure("window_fs", window * 1e15)
    spice.figure("mtbf_years", years)


if __name__ == "__main__":
    spice.bench_main(main, "sampler")
