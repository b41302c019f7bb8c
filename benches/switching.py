# Adder frequency and duty switching

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from duty import VCO_HZ, WORD_LEAD, deck_body
from peafly import fa_measure, spice, vco_char
from peafly.measure import crossings, pulses

NEVER = 99
PHASE_SETTLE = 0.5e-9
HOLD = 2

# a load may reach the synchroniser up to this many steps after the model's time
LATE_STEPS = 1.5

# the output rises 2.7 steps after its A edge at ff and 4.6 at ss
OUTPUT_LAG = 8

# A next load must come after the output rise that starts the last period the previous
# load must hold, or that load's check loses a period. The rise's lag is measured in the
# heal run and this margin covers its spread over the eight phases.
LAG_MARGIN = 0.5

# The runs start with the supply up and their state set by initial conditions. The 3 ps
# step that once collapsed on vctrl at ff did so after a supply ramp.
MAX_STEP = 5e-12

# (FREQ, Dmode, phase steps after the A edge on which load arrives, and optionally the
# phase that A edge must sit on); each run's loads start from rstb at FREQ 16, Dmode 0.
# The loads are split so that the two runs take about equal time. Each load's case is set
# by the words before it, its offset and the phase of its A edge, which the unit tests pin.
LOAD_RUNS = {
    "freq30": [(30, 0, 13), (16, 0, 10, 4), (17, 0, 4), (16, 0, -0.5, 6)],
    "freq64": [(64, 0, 1), (16, 0, 4), (16, 7, 4), (16, 0, 7)],
}

# VCO cycle and phase step of each run's first release, 4 or 2 steps after a rising edge of ph3
STARTS = {"freq30": (1, 7), "freq64": (1, 5)}

# The heal run starts from corrupted toggles with rstb high. Its ph0 edges also give the
# load runs their clock, and its healed periods the output's lag.
HEAL_END = 2.6e-9

# release at the end of each run, in phase steps after a rising edge of ph3, with load
# toggled high and other words put on the pins while rstb is low
RELEASES = {"freq30": [0], "freq64": [6]}
RESET_WORDS = {"freq30": (30, 2), "freq64": (41, 5)}
RESET_LOW = 0.75e-9

# a release's check ends this many steps after the third output rise the model gives it
RESET_TAIL = 1


def start_state(cfg, corrupt):
    """Initial conditions: the VCO ring kicked, the adder in its reset state at FREQ 16,
    Dmode 0 with load and ack low, and the toggles consistent or corrupted (path A's pair
    equal and path B inverted)."""
    vdd = cfg["vdd"]
    state = {"xvco.ring0": 0.0, "xvco.ring4": vdd, "xfa.rs1": vdd, "xfa.rs2": vdd,
             "xfa.ls": 0.0, "xfa.aks": 0.0, "xfa.wrq": 0.0, "xfa.crs": vdd}
    for bit in range(3):
        state[f"xfa.sas{bit}"] = 0.0
        state[f"xfa.sbs{bit}"] = 0.0
        state[f"xfa.cbs{bit}"] = vdd
        state[f"xfa.cas{bit}"] = vdd if bit == 0 else 0.0

    # word latches hold the complement of their bit: r = 0, q - 1 = 1, high = 8
    latches = [f"r{b}" for b in range(3)] + [f"q{b}" for b in range(3)] + [f"h{b}" for b in range(6)]
    for latch in latches:
        state[f"xfa.x{latch}.w"] = 0.0 if latch in ("q0", "h3") else vdd
    if corrupt:
        state.update({"xfa.zaq": 0.0, "xfa.zaqb": 0.0, "xfa.zbq": vdd, "xfa.zbqb": 0.0})
    else:
        state.update({"xfa.zaq": 0.0, "xfa.zaqb": vdd, "xfa.zbq": 0.0, "xfa.zbqb": vdd})
    return state


def saved(body, probes):
    """The deck with only the probed vectors stored. Storing every node's vector took about a
    fifth of the CPU time of a run, and the edges come out the same to the picosecond."""
    if body.count("\n.control\n") != 1:
        raise spice.SimulationError("the deck has no single .control block to put .save before")
    return body.replace("\n.control\n", f"\n.save {' '.join(probes)}\n.control\n")


def heal_run(cfg, band, vctrl):
    """The settled rising edges of ph0 and the output's edges, from corrupted toggles with rstb high."""
    probes = ("v(ph0)", "v(out)")
    body = saved(deck_body(cfg, band, vctrl, [], [], HEAL_END, probes=probes, max_step=MAX_STEP,
                           initial=start_state(cfg, True)), probes)
    where = spice.run("heal", "Adder from corrupted toggles, and the VCO phase of the load runs' start", body,
                      cfg, stop_time=HEAL_END)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["ph0", "out"])
    level = cfg["vdd"] / 2
    edges = crossings(wave["time"], wave["ph0"], level, "rise")
    edges = edges[edges > PHASE_SETTLE]
    if edges.size < 4:
        raise fa_measure.MeasureError("the VCO did not start")
    rises = crossings(wave["time"], wave["out"], level, "rise")
    falls = crossings(wave["time"], wave["out"], level, "fall")
    return edges, rises, falls


def output_lag(ph0_edges, rises, step, count=3):
    """Largest lag in phase steps of the last count output rises behind the ph0 edge before
    each, which is path A's edge once the output holds FREQ 16, Dmode 0."""
    ph0_edges = np.asarray(ph0_edges, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if rises.size < count:
        raise fa_measure.MeasureError(f"{rises.size} output rises, need {count} to measure the output's lag")
    lags = []
    for rise in rises[-count:]:
        before = ph0_edges[ph0_edges < rise]
        if before.size == 0:
            raise fa_measure.MeasureError(f"no ph0 edge before the output rise at {rise:.4g} s")
        lags.append((rise - before[-1]) / step)

    # every healed period starts on ph0, so a spread of more than the margin means another phase
    if max(lags) - min(lags) > LAG_MARGIN:
        raise fa_measure.MeasureError("output rises " + ", ".join(f"{x:.2f}" for x in lags)
                                      + " steps after ph0, not one phase")
    return float(max(lags))


class Clock:
    """Phase steps of the adder's model to seconds, from the settled ph0 edges."""

    def __init__(self, ph0_edges):
        self.origin = float(ph0_edges[0])
        self.period = float(np.mean(np.diff(ph0_edges)))
        self.step = self.period / fa_measure.PHASES

    def time(self, steps):
        return self.origin + np.asarray(steps, dtype=float) * self.step


def hold_periods(freq):
    """Periods of the new FREQ that must hold; one at FREQ 64 keeps the run short."""
    return 1 if freq > 32 else HOLD


def ready_edge(loads, release):
    """A edge from which the next load may be placed: the start of the last period of the
    newest load's words that must hold, for an arrival on time or LATE_STEPS late."""
    freq = loads[-1][1]
    return max(fa_measure.model_settle(loads, release, hold_periods(freq), late)[1] - freq
               for late in (0, LATE_STEPS))


def schedule(plan, start, lag):
    """Load times in phase steps, each a set number of steps after a modelled A edge. The
    next load arrives in the last period that must hold, which the check still covers, and
    after that period's output rise, lag steps behind its A edge."""
    release = fa_measure.PHASES * start[0] + start[1]
    lead = WORD_LEAD * fa_measure.PHASES * VCO_HZ
    loads = []
    a, _, acks = fa_measure.simulate(800, release=release)
    ready = a[0]
    for freq, dmode, offset, *phase in plan:
        # the words of this load must not change before the last load is acked
        edges = a[(a >= ready) & (a + offset >= ready + lag)]
        if phase:
            edges = edges[edges % fa_measure.PHASES == phase[0]]
        acked = acks[-1] + fa_measure.ACK_MARGIN + lead - offset if loads else -np.inf
        loads.append((edges[edges >= acked][0] + offset, freq, dmode))
        a, _, acks = fa_measure.simulate(800, loads=loads, release=release)
        ready = ready_edge(loads, release)
    return release, loads, a, acks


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


def check_end(release, lag):
    """Step at which the check of a release ends: the model's third A edge after it, and the
    output's lag and RESET_TAIL on top."""
    a, _, _ = fa_measure.simulate(8, release=release)
    if a.size < 3:
        raise fa_measure.MeasureError(f"the model gives {a.size} A edges after the release at step {release}")
    return float(a[2] + lag + RESET_TAIL)


def release_steps(after, offsets, step, lag):
    """rstb releases at each offset after a ph3 edge, each with rstb low from no earlier than
    after or the end of the previous check, and the step at which each check ends."""
    low = RESET_LOW / step
    windows = []
    for offset in offsets:
        cycle = int(np.ceil((after + low - fa_measure.EDGE_PHASE - offset) / fa_measure.PHASES))
        release = fa_measure.PHASES * cycle + fa_measure.EDGE_PHASE + offset
        after = check_end(release, lag)
        windows.append((release, after))
    return windows


def clock_at_16(rises, falls, begin, end, step):
    """Whether the last two periods between begin and end are FREQ 16, Dmode 0."""
    edges = rises[(rises > begin) & (rises < end)]
    if edges.size < 3:
        return False
    periods = np.diff(edges[-3:])
    highs = [falls[falls > r][0] - r for r in edges[-3:-1]]
    return bool(np.all(np.abs(periods - 16 * step) < step / 4)
                and np.all(np.abs(np.array(highs) - 8 * step) < step / 4))


def check_releases(wave, rises, falls, windows, offsets, step, level):
    """Releases after which no clock at FREQ 16, Dmode 0 follows before the check ends, or
    after which ack moves or differs from load; windows holds (release, end) times."""
    failures = 0
    toggles = np.sort(np.concatenate([crossings(wave["time"], wave["ack"], level, e) for e in ("rise", "fall")]))
    for offset, (release, stop) in zip(offsets, windows):
        ok = clock_at_16(rises, falls, release, stop, step)

        # ack may still follow load until the synchronised reset ends, two ph3 edges on
        free = release + (2 * fa_measure.PHASES + 1) * step
        moved = int(np.count_nonzero((toggles > free) & (toggles < stop)))
        end = np.searchsorted(wave["time"], stop) - 1
        equal = (wave["ack"][end] > level) == (wave["load"][end] > level)
        spice.progress(f"rstb released {offset} steps after ph3 with load high and other words: "
                       f"{'clock at FREQ 16, Dmode 0' if ok else 'no correct clock'}, "
                       f"{moved} ack toggles once out of reset, ack {'equal to' if equal else 'unlike'} load")
        failures += 0 if ok and moved == 0 and equal else 1
    return failures


def heal_periods(rises, falls, end, step):
    """Wrong periods from the first output rise until the output holds FREQ 16, Dmode 0 to end."""
    # Four rises show one wrong period and the two good ones after it. A start that needs
    # more wrong periods shows fewer good ones at the end and counts as never healed.
    edges = rises[rises < end]
    if edges.size < 4:
        raise fa_measure.MeasureError(f"{edges.size} output rises before {end:.4g} s from the corrupted start")
    good = []
    for r0, r1 in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > r0) & (falls < r1)]
        good.append(abs(r1 - r0 - 16 * step) < step / 4 and inside.size == 1
                    and abs(inside[0] - r0 - 8 * step) < step / 4)
    if not all(good[-2:]):
        return NEVER
    bad = [i for i, g in enumerate(good) if not g]
    return bad[-1] + 1 if bad else 0


def output_delay(clock, rises, edges):
    """Median lag in phase steps of the output rises behind the model's A edges."""
    if edges.size == 0:
        raise fa_measure.MeasureError("no A edge of the model before the first load")
    lags = []
    for edge in clock.time(edges):
        following = rises[rises >= edge - clock.step]
        if following.size == 0 or following[0] - edge > OUTPUT_LAG * clock.step:
            raise fa_measure.MeasureError(f"no output rise within {OUTPUT_LAG} steps of the A edge at {edge:.4g} s")
        lags.append((following[0] - edge) / clock.step)
    return float(np.median(lags))


def load_run(cfg, band, vctrl, clock, lag, name):
    """From initial conditions: rstb low and released at FREQ 16, Dmode 0, the loads, and a
    last release with load high and other words. lag is the output's lag behind its A edge
    with the margin, in phase steps."""
    release, loads, a, acks = schedule(LOAD_RUNS[name], STARTS[name], lag)

    # pull rstb low once the last load's words have held, even for a late arrival
    hold = hold_periods(loads[-1][1])
    settled = max(fa_measure.model_settle(loads, release, hold, late)[1] for late in (0, LATE_STEPS)) + lag + 1
    offsets = RELEASES[name]
    windows = release_steps(settled, offsets, clock.step, lag)
    releases = [float(clock.time(r)) for r, _ in windows]
    ends = [float(clock.time(e)) for _, e in windows]
    stop = ends[-1]
    load_times = [(float(clock.time(t)), f, d) for t, f, d in loads]

    # load goes high with other words in the middle of the last reset
    reset_load = (releases[0] - RESET_LOW / 2, *RESET_WORDS[name])
    first = float(clock.time(release))
    probes = ("v(out)", "v(ack)", "v(load)")
    body = saved(deck_body(cfg, band, vctrl, [first, *releases], [*load_times, reset_load], stop,
                           probes=probes, max_step=MAX_STEP, initial=start_state(cfg, corrupt=False)), probes)
    where = spice.run(name, f"Adder loads of FREQ and Dmode and rstb releases, run {name}", body,
                      cfg, stop_time=stop)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["out", "ack", "load"])
    level = cfg["vdd"] / 2
    rises = crossings(wave["time"], wave["out"], level, "rise")
    falls = crossings(wave["time"], wave["out"], level, "fall")
    before = releases[0] - RESET_LOW

    # count the model's cycles from output rises, which lag the A edges by the measured delay
    delay = output_delay(clock, rises, a[a < loads[0][0]])
    spice.progress(f"run {name}: output rises {delay:.2f} steps after the A edges of the model")
    if delay > lag:
        raise fa_measure.MeasureError(f"run {name}: the output lags {delay:.2f} steps, but its loads were "
                                      f"placed for {lag:.2f}")
    predicted = [fa_measure.model_settle(loads[:index + 1], release, hold_periods(freq), delay=delay)[0]
                 for index, (_, freq, _) in enumerate(loads)]
    kept = (rises > first) & (rises < before)
    worst, runts = check_loads(clock, rises[kept], falls[(falls > first) & (falls < before)], loads, (16, 0),
                               predicted)

    # one ack toggle per load at its ph7 edge, and none from the release
    toggles = np.sort(np.concatenate([crossings(wave["time"], wave["ack"], level, e) for e in ("rise", "fall")]))
    toggles = toggles[(toggles > first) & (toggles < before)]
    # A wrong ack is the circuit's failure, not the bench's, so it is counted and the run's
    # cycles and runts are still given.
    try:
        ack_delay = fa_measure.check_acks(toggles, clock.time(np.array(acks, dtype=float)), clock.step)
        spice.progress(f"run {name}: {len(acks)} acks, each {ack_delay:.2f} steps after its ph7 edge")
        ack_failures = 0
    except fa_measure.MeasureError as error:
        spice.progress(f"run {name}: acks fail: {error}")
        ack_failures = 1

    failures = check_releases(wave, rises, falls, list(zip(releases, ends)), offsets, clock.step, level)
    return worst, runts, failures, ack_failures


def main():
    cfg = spice.corner()
    spice.progress(f"corner {cfg['name']}: VCO to {VCO_HZ / 1e9:.1f} GHz")
    band, vctrl = vco_char.find_vctrl(cfg, VCO_HZ, Path(cfg["dir"]) / "vctrl")
    ph0, rises, falls = heal_run(cfg, band, vctrl)
    clock = Clock(ph0)
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V, VCO period {clock.period * 1e12:.2f} ps")

    # toggles from a corrupted state must heal within two periods
    wrong = heal_periods(rises, falls, HEAL_END, clock.step)
    spice.progress(f"corrupted toggles: {wrong} wrong periods before FREQ 16, Dmode 0 holds")
    lag = output_lag(ph0, rises, clock.step)
    spice.progress(f"output rises {lag:.2f} steps after ph0 once healed, loads placed for "
                   f"{lag + LAG_MARGIN:.2f}")

    # the two load runs side by side
    runs = spice.parallel([lambda n=n: load_run(cfg, band, vctrl, clock, lag + LAG_MARGIN, n) for n in LOAD_RUNS],
                          limit=2)
    failures = sum(run[2] for run in runs)
    ack_failures = sum(run[3] for run in runs)
    worst = max(max(run[0] for run in runs), wrong if wrong > HOLD else 0)
    spice.figure("cycles", NEVER if failures or ack_failures else worst)
    spice.figure("runts", sum(run[1] for run in runs))
    spice.figure("rstb_failures", failures)
    spice.figure("ack_failures", ack_failures)


if __name__ == "__main__":
    spice.bench_main(main, "switching")
