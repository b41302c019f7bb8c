# Adder frequency and duty switching

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from duty import SOURCE_OHMS, VCO_HZ, WORD_LEAD, deck_body
from peafly import fa_measure, spice, vco_char
from peafly.measure import crossings, pulses

NEVER = 99
PHASE_RUN = 2.5e-9
PHASE_SETTLE = 0.75e-9
ORIGIN_RUN = 1.15e-9
START_CYCLE = 1
HOLD = 2

# a load may reach the synchroniser up to this many steps after the model's time
LATE_STEPS = 1.5

# Keep the 2 ps step here. At 3 ps the run at ff stopped with a timestep collapse on vctrl
# about 0.9 ns after an rstb release, with or without the filter capacitor on that node.
MAX_STEP = 2e-12

# (FREQ, Dmode, phase steps after the A edge on which load arrives, and optionally the
# phase that A edge must sit on); each run starts from rstb at FREQ 16, Dmode 0
LOAD_RUNS = {
    "dmode": [(16, 7, 4), (16, 0, 7), (30, 0, 13), (16, 0, 10, 4), (17, 0, 4), (16, 0, -0.5, 6)],
    "freq64": [(64, 0, 1), (16, 0, 4)],
}

# rstb releases after the loads of each run, in phase steps after a rising edge of ph3
RELEASES = {"dmode": [0, 2], "freq64": [4, 6]}
RESET_LOW = 0.75e-9
RESET_CHECK = 2.0e-9


def phase_run(cfg, band, vctrl):
    """Rising edges of ph0 from the VCO alone with the adder's input load on every phase."""
    vdd = cfg["vdd"]
    phases = " ".join(f"ph{k}" for k in range(8))
    dividers = " ".join(f"dv{k}" for k in range(8))
    lines = [
        ".option method=trap",
        f"Vdd vdd 0 pwl(0 0 100p {vdd})",
        f"Vctrl vctrl_source 0 {vctrl:.6g}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
    ]
    for bit, level in enumerate(vco_char.band_bits(band)):
        lines.append(f"Vb{bit} b{bit}_source 0 {vdd * level}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    lines.append(f"Xvco vdd 0 vctrl b0 b1 b2 b3 {phases} {dividers} vco")
    lines += vco_char.load_lines()
    lines += [f".tran 1p {PHASE_RUN:.6g} 0 2p", ".control", "set wr_singlescale", "run",
              spice.end_marker(), "wrdata phases.txt v(ph0)", ".endc"]
    where = spice.run("phase", "VCO phase before the adder runs", "\n".join(lines), cfg,
                      stop_time=PHASE_RUN)
    wave = spice.read_wrdata(Path(where) / "phases.txt", ["ph0"])
    edges = crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    edges = edges[edges > PHASE_SETTLE]
    if edges.size < 6:
        raise fa_measure.MeasureError("the VCO did not start")
    return edges


def origin_run(cfg, band, vctrl):
    """First rising edge of ph0 after the VCO settles, from the load runs' own deck held in reset.

    The ring starts from the supply ramp, and its phase at the release depends on every load
    on it, so the phase run alone misplaces the loads by up to 4 steps.
    """
    body = deck_body(cfg, band, vctrl, [], [], ORIGIN_RUN, probes=("v(ph0)",), max_step=MAX_STEP)
    where = spice.run("origin", "VCO phase under the adder held in reset", body, cfg, stop_time=ORIGIN_RUN)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["ph0"])
    edges = crossings(wave["time"], wave["ph0"], cfg["vdd"] / 2, "rise")
    edges = edges[edges > PHASE_SETTLE]
    if edges.size == 0:
        raise fa_measure.MeasureError("no ph0 edge after the VCO settles")
    return float(edges[0])


class Clock:
    """Phase steps of the adder's model to seconds, from a ph0 edge and the VCO period."""

    def __init__(self, origin, ph0_edges):
        self.origin = origin
        self.period = float(np.mean(np.diff(ph0_edges[-5:])))
        self.step = self.period / fa_measure.PHASES

    def time(self, steps):
        return self.origin + steps * self.step


def hold_periods(freq):
    """Periods of the new FREQ that must hold; one at FREQ 64 keeps the run short."""
    return 1 if freq > 32 else HOLD


def ready_edge(loads, release):
    """A edge from which the next load may be placed: the start of the last period of the
    newest load's words that must hold, for an arrival on time or LATE_STEPS late."""
    freq = loads[-1][1]
    return max(fa_measure.model_settle(loads, release, hold_periods(freq), late)[1] - freq
               for late in (0, LATE_STEPS))


def schedule(plan):
    """Load times in phase steps, each a set number of steps after a modelled A edge. The
    next load arrives in the last period that must hold, which the check still covers."""
    release = fa_measure.PHASES * START_CYCLE + 7
    lead = WORD_LEAD * fa_measure.PHASES * VCO_HZ
    loads = []
    a, _, acks = fa_measure.simulate(800, release=release)
    ready = a[0] + 1
    for freq, dmode, offset, *phase in plan:
        # the words of this load must not change before the last load is acked
        edges = a[a + min(offset, 0) >= ready]
        if phase:
            edges = edges[edges % fa_measure.PHASES == phase[0]]
        acked = acks[-1] + fa_measure.ACK_MARGIN + lead - offset if loads else -np.inf
        loads.append((edges[edges >= acked][0] + offset, freq, dmode))
        a, _, acks = fa_measure.simulate(800, loads=loads, release=release)
        ready = ready_edge(loads, release)
    return release, loads, a


def check_loads(clock, rises, falls, loads, start_words, predicted):
    """Cycles to settle and runts for each load, from the measured output edges."""
    step = clock.step
    worst, runts = 0, 0
    words = start_words
    for index, (arrival, freq, dmode) in enumerate(loads):
        load_time = clock.time(arrival)

        # end with the period in which the next load arrives, the last that it cannot change
        end = rises[-1] + step
        if index + 1 < len(loads):
            closing = rises[rises > clock.time(loads[index + 1][0])]
            if closing.size:
                end = closing[0] + step / 2
        inside = rises[rises <= end]
        last = rises[rises <= load_time]
        if last.size == 0:
            raise fa_measure.MeasureError(f"no output edge before the load at {load_time:.4g} s")
        offset = (load_time - last[-1]) / step
        following = rises[rises > load_time]
        ahead = f"{(following[0] - load_time) / step:.1f}" if following.size else "no"
        try:
            cycles = fa_measure.settle_count(inside, load_time, freq * step, step / 4, hold=hold_periods(freq),
                                             falls=falls, new_high=fa_measure.high_steps(freq, dmode) * step)
        except fa_measure.MeasureError as error:
            if "never holds" not in str(error):
                raise
            cycles = NEVER
        begin = last[-1] - words[0] * step
        widths = [w for w in pulses(rises, falls) if begin <= w[0] < end]
        limit = fa_measure.runt_limit(words, (freq, dmode), step)
        short = fa_measure.runt_count(widths, limit, step / 2)
        spice.progress(f"FREQ {words[0]} Dmode {words[1]} to FREQ {freq} Dmode {dmode}: load "
                       f"{offset:.1f} steps after an output rise and {ahead} before the next, "
                       f"{cycles} cycles (model {predicted[index]}), {short} runts")
        worst = max(worst, cycles)
        runts += short
        words = (freq, dmode)
    return worst, runts


def release_times(clock, after_steps, offsets):
    """rstb releases at each offset after a ph3 edge, the first at least after_steps from the origin."""
    cycle = int(np.ceil((after_steps + RESET_LOW / clock.step) / fa_measure.PHASES))
    times = []
    for offset in offsets:
        times.append(clock.time(fa_measure.PHASES * cycle + fa_measure.EDGE_PHASE + offset))
        cycle += int(np.ceil((RESET_CHECK + RESET_LOW) / clock.period))
    return times


def check_releases(rises, falls, releases, offsets, step):
    """Releases after which no clock at FREQ 16, Dmode 0 follows within the check time."""
    failures = 0
    for offset, release in zip(offsets, releases):
        window = (rises > release) & (rises < release + RESET_CHECK)
        edges = rises[window]
        ok = edges.size >= 3
        if ok:
            periods = np.diff(edges[-3:])
            highs = [falls[falls > r][0] - r for r in edges[-3:-1]]
            ok = (np.all(np.abs(periods - 16 * step) < step / 4)
                  and np.all(np.abs(np.array(highs) - 8 * step) < step / 4))
        spice.progress(f"rstb released {offset} steps after ph3: "
                       f"{'clock at FREQ 16, Dmode 0' if ok else 'no correct clock'}")
        failures += 0 if ok else 1
    return failures


def output_delay(clock, rises, edges):
    """Median lag in phase steps of the output rises behind the model's A edges."""
    if edges.size == 0:
        raise fa_measure.MeasureError("no A edge of the model before the first load")
    lags = []
    for edge in clock.time(edges):
        following = rises[rises >= edge - clock.step]
        if following.size == 0 or following[0] - edge > 4 * clock.step:
            raise fa_measure.MeasureError(f"no output rise within 4 steps of the A edge at {edge:.4g} s")
        lags.append((following[0] - edge) / clock.step)
    return float(np.median(lags))


def load_run(cfg, band, vctrl, clock, name):
    """Loads from rstb at FREQ 16, Dmode 0, then rstb pulled low and released at set phases
    of ph3, all on one start of the VCO."""
    release, loads, a = schedule(LOAD_RUNS[name])

    # pull rstb low once the last load's words have held, even for a late arrival
    hold = hold_periods(loads[-1][1])
    settled = max(fa_measure.model_settle(loads, release, hold, late)[1] for late in (0, LATE_STEPS)) + 4
    offsets = RELEASES[name]
    releases = release_times(clock, settled, offsets)
    stop = releases[-1] + RESET_CHECK
    load_times = [(clock.time(t), f, d) for t, f, d in loads]
    body = deck_body(cfg, band, vctrl, [clock.time(release), *releases], load_times, stop, max_step=MAX_STEP)
    where = spice.run(name, f"Adder loads of FREQ and Dmode and rstb releases, run {name}", body,
                      cfg, stop_time=stop)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["out"])
    level = cfg["vdd"] / 2
    rises = crossings(wave["time"], wave["out"], level, "rise")
    falls = crossings(wave["time"], wave["out"], level, "fall")
    before = releases[0] - RESET_LOW

    # count the model's cycles from output rises, which lag the A edges by the measured delay
    delay = output_delay(clock, rises, a[a < loads[0][0]])
    spice.progress(f"run {name}: output rises {delay:.2f} steps after the A edges of the model")
    predicted = [fa_measure.model_settle(loads[:index + 1], release, hold_periods(freq), delay=delay)[0]
                 for index, (_, freq, _) in enumerate(loads)]
    worst, runts = check_loads(clock, rises[rises < before], falls[falls < before], loads, (16, 0), predicted)
    failures = check_releases(rises, falls, releases, offsets, clock.step)
    return worst, runts, failures


def main():
    cfg = spice.corner()
    spice.progress(f"corner {cfg['name']}: VCO to {VCO_HZ / 1e9:.1f} GHz")
    band, vctrl = vco_char.find_vctrl(cfg, VCO_HZ, Path(cfg["dir"]) / "vctrl")
    clock = Clock(origin_run(cfg, band, vctrl), phase_run(cfg, band, vctrl))
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V, VCO period {clock.period * 1e12:.2f} ps")

    # the two load runs in parallel, each ending with two rstb releases
    runs = spice.parallel([lambda n=n: load_run(cfg, band, vctrl, clock, n) for n in LOAD_RUNS])
    spice.figure("cycles", max(c for c, _, _ in runs))
    spice.figure("runts", sum(r for _, r, _ in runs))
    spice.figure("rstb_failures", sum(f for _, _, f in runs))


if __name__ == "__main__":
    spice.bench_main(main, "switching")
