# Adder duty cycle under mismatch

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from peafly import fa_measure, mismatch, spice, vco_char
from peafly.measure import crossings

VCO_HZ = 4.0e9
FREQ = 16
SEEDS = range(1, 9)

# Every run starts with the supply up, the ring kicked and the adder in reset, so the VCO
# runs at its settled period from its second cycle. No pulse is in flight at the start, so
# rstb is held low for only three VCO cycles, enough for the adder to clear its counter.
RELEASE = 0.8e-9

# rstb is released this many phase steps after a rising edge of ph3, at or after RELEASE.
# Near ph3 the synchroniser's sampling edge is ambiguous: at ss a release 0.6 steps after
# ph3 was taken one VCO cycle before the cycle model's edge. The draw's own VCO run sets
# the ph3 edge, which can lie a few steps off the full run's, so the bench also reads the
# edge that took the release from the run.
RELEASE_PHASE = 4

# The VCO run alone must hold a ph3 edge that places the release, and two whole cycles
# after its first period for the frequency.
VCO_RUN = 1.0e-9
VCO_SETTLE = 0.35e-9

# Each band of the search holds long enough for a whole cycle of the slowest band (1.3 GHz
# at ss) after the settling time.
SEARCH_FIRST = 1.1e-9
SEARCH_HOLD = 0.9e-9
EDGE = 15e-12
SOURCE_OHMS = 200
LOAD_FARADS = 20e-15

# the adder's words contract: f and d settle this long before load toggles
WORD_LEAD = 0.5e-9

# At FREQ 16 the contract's lead after an ack leaves no room for two periods of a Dmode, so
# the sweep changes its words 0.1 ns before each load. AFTER_RISE sets how long they then
# settle before the commit that takes them.
SWEEP_WORD_LEAD = 0.1e-9

# The transient takes the largest step it is allowed between edges, so the step sets the
# CPU time almost in proportion.
MAX_STEP = 5e-12

# The first load goes 10.25 steps after the first output rise and the others every two
# output periods. From 10.125 to 12 steps every release phase on the sweep's grid of 1/8
# step gives each Dmode exactly two periods, the first period after the release included,
# with the words held until the ack, so no phase run is needed.
#
# The words should settle 9 steps before the commit that takes them, but with the commit 8
# steps ahead of path A no placement keeps that at ss for every release phase. The earliest
# load leaves the most time, and 10.25 steps is the earliest whose ack margin also holds
# between the grid's phases (10.125 leaves 2.93 steps for a release just after ph3). At ss
# the words then settle at least 8.35 steps ahead, and less than 9 only for a release less
# than 0.65 step before a ph3 edge or on it. At tt they settle at least 9.55 steps ahead and
# at ff 10.25.
AFTER_RISE = 10.25
HOLD_STEPS = 2 * FREQ
CYCLES_PER_DMODE = 2

# the output's nominal lag behind its A edge in steps, which places the loads
NOMINAL_LAGS = {"tt": 3.4, "ss": 4.6, "ff": 2.7}

# each period's output rise must lie this many steps from its A edge
OUTPUT_LAG = (-1.0, 8.0)

# Initial conditions of the adder decks, as fractions of vdd for consistent and corrupted
# path toggles (path A's pair equal and path B inverted). The adder resets every other node
# while rstb is low, but reset leaves the path toggles alone.
ADDER_START = {
    "xfa.rs1": (0, 0), "xfa.rs2": (0, 0),
    "xfa.tcq": (0, 0), "xfa.tbq": (0, 0), "xfa.tag": (0, 0),
    "xfa.xtc.m": (0, 0), "xfa.xtb.m": (0, 0), "xfa.xta.m": (0, 0),
    "xfa.xtc.mb": (1, 1), "xfa.xtb.mb": (1, 1), "xfa.xta.mb": (1, 1),
    "xfa.xtc.s": (1, 1), "xfa.xtb.s": (1, 1), "xfa.xta.s": (1, 1),
    "load": (0, 0), "xfa.sq": (0, 0), "xfa.ackq": (0, 0),
    "xfa.zaq": (0, 0), "xfa.zaqb": (1, 0), "xfa.zbq": (0, 1), "xfa.zbqb": (1, 0),

    # Set the XOR drivers to the complements of their toggles. From 0 V the keepers pulled the
    # toggles over before the drivers had settled, and the output started high.
    "xfa.iaqb": (1, 1), "xfa.iaq": (0, 1), "xfa.ibqb": (1, 0), "xfa.ibq": (0, 1),

    # Start the merge nodes high and the toggle clocks low. From 0 V a merge node made its
    # clock high at the start, which clocked both pairs of toggles at once.
    "xfa.xgatesa.merge": (1, 1), "xfa.xgatesb.merge": (1, 1), "xfa.xgatesc.merge": (1, 1),
    "xfa.kam": (0, 0), "xfa.kbm": (0, 0), "xfa.kcm": (0, 0),

    # Close every phase gate. A gate latch left at 0 V reads as enabled, and the phases that
    # start high then fired all three paths at once.
    **{f"xfa.xgates{path}.xgate{phase}.l": (1, 1) for path in "abc" for phase in range(8)},

    # Precharge the toggles' clock-low nodes. From 0 V they pulled both outputs of a pair high
    # at the start, which reset no longer clears.
    "xfa.xpatha.xtq.y": (1, 1), "xfa.xpatha.xtv.y": (1, 1),
    "xfa.xpathb.xtq.y": (1, 1), "xfa.xpathb.xtv.y": (1, 1),
}



def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def junctions(fins):
    return f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def word_levels(value, bits, vdd):
    return [vdd * ((value >> bit) & 1) for bit in range(bits)]


def reset_points(vdd, releases, falls=()):
    """rstb low from the start, high from each release and low again from each fall."""
    edges = sorted([(t, 0.0, vdd) for t in releases] + [(t, vdd, 0.0) for t in falls])
    points = [(0.0, 0.0)]
    for time, before, after in edges:
        if points[-1][1] != before:
            raise fa_measure.MeasureError(f"rstb changes twice the same way at {time:.4g} s")
        points += [(time, before), (time + EDGE, after)]
    return points


def stimulus(vdd, releases, loads, start=(FREQ, 0), falls=(), lead=WORD_LEAD):
    """Sources for rstb, load and the words. loads holds (time, freq, dmode); each toggles
    load at its time, with the words changed lead before."""
    freq_points = [[(0.0, v)] for v in word_levels(start[0], 7, vdd)]
    dmode_points = [[(0.0, v)] for v in word_levels(start[1], 3, vdd)]
    load_points = [(0.0, 0.0)]
    level = 0.0
    words = start
    for time, freq, dmode in loads:
        fa_measure.check_words(freq, dmode)
        for points, old, new in zip(freq_points, word_levels(words[0], 7, vdd), word_levels(freq, 7, vdd)):
            points += [(time - lead, old), (time - lead + EDGE, new)]
        for points, old, new in zip(dmode_points, word_levels(words[1], 3, vdd), word_levels(dmode, 3, vdd)):
            points += [(time - lead, old), (time - lead + EDGE, new)]
        load_points += [(time, level), (time + EDGE, vdd - level)]
        level = vdd - level
        words = (freq, dmode)

    lines = ["* reset, load and words through the register block's drive"]
    lines.append(f"Vrst rstb_source 0 {pwl(reset_points(vdd, releases, falls))}")
    lines.append(f"Rrst rstb_source rstb {SOURCE_OHMS}")
    lines.append(f"Vload load_source 0 {pwl(load_points)}")
    lines.append(f"Rload load_source load {SOURCE_OHMS}")
    for bit, points in enumerate(freq_points):
        lines.append(f"Vf{bit} f{bit}_source 0 {pwl(points)}")
        lines.append(f"Rf{bit} f{bit}_source f{bit} {SOURCE_OHMS}")
    for bit, points in enumerate(dmode_points):
        lines.append(f"Vd{bit} d{bit}_source 0 {pwl(points)}")
        lines.append(f"Rd{bit} d{bit}_source d{bit} {SOURCE_OHMS}")
    return lines


def supply_lines(cfg, band, vctrl, initial):
    """Supply up from the start, state from initial conditions, control voltage and band code."""
    vdd = cfg["vdd"]
    lines = ["* supply up from the start, state from initial conditions", f"Vdd vdd 0 {vdd}"]
    lines += [f".ic v({node})={value:.6g}" for node, value in initial.items()]
    lines += [
        "",
        "* control voltage through the pump's output resistance, band code from logic",
        f"Vctrl vctrl_source 0 {vctrl:.6g}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
    ]
    for bit, level in enumerate(vco_char.band_bits(band)):
        lines.append(f"Vb{bit} b{bit}_source 0 {vdd * level}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    return lines


def transient_lines(stop, max_step, probes, output="waves.txt"):
    """Save only the probes, which the bench reads: storing every node of the adder cost
    about 8 % of the run's CPU time. The operating point is skipped, because with the ring
    held it has no solution."""
    return [
        ".save " + " ".join(probes),
        f".tran 1p {stop:.6g} 0 {max_step:.3g} uic",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        f"wrdata {output} " + " ".join(probes),
        ".endc",
    ]


def deck_body(cfg, band, vctrl, releases, loads, stop, initial, probes=("v(out)",), start=(FREQ, 0),
              max_step=MAX_STEP, falls=(), lead=WORD_LEAD):
    """VCO, adder and output buffer with the supply up, the VCO set by band and vctrl.

    initial maps nodes to their .ic voltages, and every other node starts from 0 V. rstb
    starts low, goes high at each release and low at each fall.
    """
    vdd = cfg["vdd"]
    phases = " ".join(f"ph{k}" for k in range(8))
    dividers = " ".join(f"dv{k}" for k in range(8))
    lines = [".option method=trap", "", *supply_lines(cfg, band, vctrl, initial)]
    lines += [
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {phases} {dividers} vco",
        f"Xfa vdd 0 rstb {phases} f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 load ack clk out fa",
        "Xout vdd 0 clk out outbuf",
        "",
        "* the divider's inputs, the clock tree root and the register block's ack input",
    ]
    for k in range(8):
        lines.append(f"Nldp{k} load_dv{k} dv{k} vdd vdd pmos_lvt l=20n nfin=2 {junctions(2)}")
        lines.append(f"Nldn{k} load_dv{k} dv{k} 0 0 nmos_lvt l=20n nfin=2 {junctions(2)}")
        lines.append(f"Cwdv{k} dv{k} 0 {{wire_cap}}")
        lines.append(f"Cwld{k} load_dv{k} 0 {{wire_cap}}")
        lines.append(f"Cwph{k} ph{k} 0 {{wire_cap}}")
    lines += [
        f"Cout out 0 {LOAD_FARADS:.6g}",
        f"Nlap ack_in ack vdd vdd pmos_lvt l=20n nfin=1 {junctions(1)}",
        f"Nlan ack_in ack 0 0 nmos_lvt l=20n nfin=1 {junctions(1)}",
        "Cwack ack 0 {wire_cap}",
        "Cwai ack_in 0 {wire_cap}",
        "Cwclk clk 0 {wire_cap}",
        "",
        *stimulus(vdd, releases, loads, start, falls, lead),
        "",
        *transient_lines(stop, max_step, probes),
    ]
    return "\n".join(lines)


def kick(vdd):
    """Initial conditions that start the ring at its running swing: one stage low and the
    stage opposite it high. Every other node starts at 0 V."""
    return {"xvco.ring0": 0.0, "xvco.ring4": vdd}


def start_state(cfg, corrupt):
    """Initial conditions of an adder deck: the ring kicked and the adder in reset with its
    path toggles consistent or corrupted."""
    vdd = cfg["vdd"]
    return {**kick(vdd), **{node: vdd * levels[bool(corrupt)] for node, levels in ADDER_START.items()}}


def vco_body(cfg, bands, vctrls, spans, stop, max_step=MAX_STEP):
    """The VCO alone from the draws' start, its outputs loaded as the adder and the divider
    load them. The band code and control voltage hold bands[i] and vctrls[i] over spans[i]."""
    vdd = cfg["vdd"]
    outputs = " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"dv{k}" for k in range(8))
    initial = kick(vdd)
    lines = [".option method=trap", "", "* supply up from the start, ring kicked", f"Vdd vdd 0 {vdd}"]
    lines += [f".ic v({node})={value:.6g}" for node, value in initial.items()]
    lines += [
        "",
        "* control voltage and band code through a source resistance",
        f"Vctrl vctrl_source 0 {pwl(vco_char.staircase(vctrls, spans))}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
    ]
    for bit in range(4):
        levels = [vdd * vco_char.band_bits(band)[bit] for band in bands]
        lines.append(f"Vb{bit} b{bit}_source 0 {pwl(vco_char.staircase(levels, spans))}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    lines += [
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {outputs} vco",
        "",
        "* a 2-fin inverter on every output, as the adder's phase inputs and the divider",
        *vco_char.load_lines("vdd"),
        "",
        *transient_lines(stop, max_step, [f"v(ph{k})" for k in range(8)], "phases.txt"),
    ]
    return "\n".join(lines)


def vco_steps(cfg, bands, vctrls, folder, first=VCO_RUN, hold=SEARCH_HOLD, max_step=MAX_STEP):
    """Frequency of each band and control voltage pair, the first held to `first` and each
    later one for `hold`, in one kicked run of the VCO alone; and the ph3 rising edges."""
    spans = [(0.0, first)] + [(first + i * hold, first + (i + 1) * hold) for i in range(len(bands) - 1)]
    stop = spans[-1][1]
    body = vco_body(cfg, bands, vctrls, spans, stop, max_step)
    title = f"VCO alone at bands {bands[0]} to {bands[-1]} from a kick"
    where = spice.run(str(folder), title, body, cfg, stop_time=stop)
    names = [f"ph{k}" for k in range(8)]
    wave = spice.read_wrdata(Path(where) / "phases.txt", names)
    level = cfg["vdd"] / 2
    settles = [(begin + (VCO_SETTLE if begin == 0 else vco_char.SETTLE_TIME), end) for begin, end in spans]
    freqs = vco_char.frequencies(wave["time"], [wave[n] for n in names], level, settles, settle=0.0)
    return freqs, crossings(wave["time"], wave["ph3"], level, "rise")


def vco_alone(cfg, band, vctrl, folder):
    """Frequency and ph3 rising edges of a draw's VCO alone, from the same kick as its run."""
    freqs, ph3 = vco_steps(cfg, [band], [vctrl], folder)
    return freqs[0], ph3


def find_vctrl(cfg, folder, tolerance=2e-3, tries=4):
    """Band and control voltage that give VCO_HZ with nominal devices, by the VCO's own
    search (every fourth band at the window's centre, the bands of the bracket, a secant on
    the control voltage), measured in kicked runs of the VCO alone."""
    return vco_char.find_vctrl(
        cfg, VCO_HZ, folder, tolerance, tries,
        steps=lambda bands, vctrls, where: vco_steps(cfg, bands, vctrls, where, first=SEARCH_FIRST,
                                                    max_step=vco_char.MAX_STEP)[0],
        point=lambda band, vctrl, where: vco_alone(cfg, band, vctrl, where)[0])


def nominal_lag(cfg):
    """The output's nominal lag behind its A edge at the run's corner, in steps."""
    if cfg["name"] not in NOMINAL_LAGS:
        raise fa_measure.MeasureError(f"no nominal output lag for corner {cfg['name']}")
    return NOMINAL_LAGS[cfg["name"]]


def dmode_schedule(step, release, lag):
    """Load times of Dmode 1 to 7 at FREQ 16 and the stop time, for a phase step in seconds
    and the output's lag in steps."""
    lead = SWEEP_WORD_LEAD * fa_measure.PHASES * VCO_HZ
    offsets, latest = fa_measure.dmode_sweep(lag, lead, AFTER_RISE, RELEASE_PHASE, HOLD_STEPS, FREQ,
                                             CYCLES_PER_DMODE)
    loads = [(release + o * step, FREQ, d + 1) for d, o in enumerate(offsets)]

    # the last period's output rise and a ph0 edge after it must lie inside the run
    return loads, release + (latest + fa_measure.PHASES) * step


def release_time(ph3, step):
    """Release RELEASE_PHASE steps after the first ph3 rise that puts it at or after RELEASE."""
    edges = np.asarray(ph3, dtype=float) + RELEASE_PHASE * step
    later = edges[edges >= RELEASE]
    if later.size == 0:
        raise fa_measure.MeasureError(f"no ph3 edge in the VCO run puts the release after {RELEASE:.3g} s")
    return float(later[0])


def capture_edge(time, sync, ph3, release, step, level):
    """Time of the ph3 edge at which the reset synchroniser took the release: the last ph3
    rise before its first flop's output rises, looked for from one step before the release."""
    rises = crossings(time, sync, level, "rise")
    rises = rises[rises > release - step]
    if rises.size == 0:
        raise fa_measure.MeasureError(f"the reset synchroniser never takes the release at {release:.4g} s")
    edges = ph3[ph3 < rises[0]]
    if edges.size == 0 or rises[0] - edges[-1] > fa_measure.PHASES * step:
        raise fa_measure.MeasureError(f"no ph3 edge in the VCO cycle before the synchroniser rises at {rises[0]:.4g} s")
    return float(edges[-1])


def expected_periods(grid, loads, release_s, lag):
    """The model's A edges, the Dmode of each period and the A edges whose output rises
    carry an ack, in seconds on the measured phase grid of the run."""
    release = grid.steps(release_s)
    steps = [(grid.steps(t), f, d) for t, f, d in loads]
    a, b, _, acks = fa_measure.simulate(int(steps[-1][0] // fa_measure.PHASES) + 12, loads=steps,
                                        release=release, lag=lag)
    last = grid.steps(grid.edges[-1])
    a = a[a <= last]
    dmodes = [FREQ // 2 - int(b[b > t][0] - t) for t in a[:-1]]
    acked = np.array([x - lag for x in acks if x < last], dtype=float)
    return grid.times(a), dmodes, grid.times(acked)


def run_draw(cfg, band, vctrl, seed):
    """One transient through Dmode 0 to 7 with one mismatch draw. Returns the duty error
    of each Dmode's even and odd period, as a fraction of the period, and the rising-edge
    error of each VCO phase against its place, as a fraction of the output period."""
    name = f"seed{seed}"
    folder = Path(cfg["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(cfg["netlist"]).read_text()
    netlist = folder / "netlist_mismatch.spice"
    netlist.write_text(mismatch.with_mismatch(text, seed))
    draw = dict(cfg, netlist=netlist)

    # Time the loads from this draw's own VCO. Mismatch moves it by up to 3 % at the
    # nominal control voltage, which over the sweep is more than a load's margin to its rise.
    vco_hz, ph3 = vco_alone(draw, band, vctrl, folder / "vco")
    step = 1 / (fa_measure.PHASES * vco_hz)
    release = release_time(ph3, step)
    lag = nominal_lag(cfg)
    loads, stop = dmode_schedule(step, release, lag)
    title = f"Adder duty at FREQ {FREQ}, Dmode 0 to 7, {name}"
    probes = ["v(out)", "v(ack)", "v(xfa.rs1)"] + [f"v(ph{k})" for k in range(fa_measure.PHASES)]
    body = deck_body(cfg, band, vctrl, [release], loads, stop, start_state(cfg, corrupt=False), probes=probes,
                     lead=SWEEP_WORD_LEAD)
    where = spice.run(name, title, body, draw, stop_time=stop)
    names = ["out", "ack", "rs1"] + [f"ph{k}" for k in range(fa_measure.PHASES)]
    wave = spice.read_wrdata(Path(where) / "waves.txt", names)
    level = cfg["vdd"] / 2
    time = wave["time"]
    phases = [crossings(time, wave[f"ph{k}"], level, "rise") for k in range(fa_measure.PHASES)]
    grid = fa_measure.PhaseGrid(phases[0], after=release - 2 * fa_measure.PHASES * step)

    # Align the model to the ph3 edge that took the release in this run. The VCO run
    # alone can place that edge a few steps off the full run's, and a release near ph3 is
    # then taken one cycle earlier or later than planned.
    taken = capture_edge(time, wave["rs1"], phases[3], release, grid.step, level)
    planned = release + (fa_measure.PHASES - RELEASE_PHASE) * step
    if abs(taken - planned) > grid.step:
        spice.progress(f"{name}: release taken at the ph3 edge {(taken - release) / grid.step:+.1f} steps "
                       "from it, one cycle off the plan")

    # every period after the release against the model's Dmode for it, the first one included
    edges, dmodes, acked = expected_periods(grid, loads, taken - grid.step / 2, lag)
    rises = crossings(time, wave["out"], level, "rise")
    falls = crossings(time, wave["out"], level, "fall")
    errors = fa_measure.duty_by_period(rises, falls, edges, dmodes, FREQ, grid.step, lag=OUTPUT_LAG)
    spice.progress(f"{name}: VCO {vco_hz / 1e9:.4f} GHz alone, {1e-9 / (fa_measure.PHASES * grid.step):.4f} GHz "
                   "in the run, " + " ".join(
        f"{d}:{100 * e[0]:+.3f}/{100 * e[1]:+.3f}%" for d, e in sorted(errors.items())))

    # one ack toggle per load at the output rise of its first new period, and none from the release
    toggles = np.sort(np.concatenate([crossings(time, wave["ack"], level, edge) for edge in ("rise", "fall")]))
    expected = fa_measure.rises_after(rises, acked, grid.step, OUTPUT_LAG)
    delay = fa_measure.check_acks(toggles[toggles > release], expected, grid.step)
    spice.progress(f"{name}: {len(expected)} acks, each {delay:.2f} steps after its output rise")

    spacing = fa_measure.phase_spacing(phases, release, stop) / (FREQ * grid.step)
    return errors, spacing


def main():
    cfg = spice.corner()
    spice.progress(f"corner {cfg['name']}: VCO to {VCO_HZ / 1e9:.1f} GHz")
    band, vctrl = find_vctrl(cfg, Path(cfg["dir"]) / "vctrl")
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V; seeds {SEEDS[0]} to {SEEDS[-1]}")

    # one transient for each seeded draw, at most two at once
    runs = spice.parallel([lambda s=s: run_draw(cfg, band, vctrl, s) for s in SEEDS], limit=2)

    # mean and sample sigma over the draws, for each Dmode's even and odd periods
    errors = {(d, parity): [run[0][d][parity] for run in runs] for d in range(8) for parity in (0, 1)}
    stats, worst = fa_measure.duty_statistics(errors)
    spice.figure("error_pct", 100 * worst)
    spice.figure("samples", len(SEEDS))
    for (dmode, parity), (mean, sigma) in stats.items():
        kind = "odd" if parity else "even"
        spice.figure(f"dmode{dmode}_{kind}_mean_pct", 100 * mean)
        spice.figure(f"dmode{dmode}_{kind}_sigma_pct", 100 * sigma)

    # the VCO's share: 3 sigma over the draws of each phase's spacing error
    spacing = np.array([run[1] for run in runs])
    spice.figure("vco_phase_3sigma_pct", 100 * fa_measure.phase_spread(spacing))


if __name__ == "__main__":
    spice.bench_main(main, "duty")
