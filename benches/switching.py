# Adder frequency and duty switching

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from duty import OUTPUT_LAG, VCO_HZ, WORD_LEAD, deck_body, start_state
from peafly import fa_measure, spice, vco_char
from peafly.measure import crossings, pulses

NEVER = 99
PHASE_SETTLE = 0.5e-9
HOLD = 2
MAX_STEP = 5e-12

# path A's phase at the sampling edge of the FREQ 16 and 17 cases
WORST_PHASE = 7

# the least margin the bench can place a load at, before or after its sampling edge
EDGE_MARGIN = 0.5

# A load is placed against the modelled output rise, but the output's lag differs a little
# between the phases of A, so the real rise may come up to this many steps earlier. Each
# schedule also holds for a load that lands this much later against the rise.
LATE_STEPS = 1.0

# Loads that only walk path A go this far before their sampling rise, so a late rise cannot
# move them to the next, and the other cases go mid-period.
CLEAR = EDGE_MARGIN + LATE_STEPS
MID = 8

# the spread of the measured lag over the last healed periods, which all start on ph0
LAG_MARGIN = 0.5

# The runs start from initial conditions with the supply up and the adder in reset. Each
# load run is released this many steps after its first ph0 edge, 4 steps after a ph3 edge.
START = 7

# The to17 run holds FREQ 16 to 17 on both sides of the sampling edge with path A on
# WORST_PHASE, Dmode 0 to 7 and 7 to 0, and the reset with load toggled. The to16 run holds
# FREQ 17 to 16 on both sides of the sampling edge, FREQ 16 to 30 and 30 to 16 in
# successive periods, and FREQ 16 to 64 and 64 to 16 with one period of 64 held. Each ends
# with rstb pulled low and the pulse check.
#
# Each plan holds (FREQ, Dmode, steps from the modelled output rise of an A edge, and the
# phase that A edge must sit on or None). A load goes at the first such rise that leaves the
# previous load's check its held periods and the words contract its ack, lead and margin.
# Offset ASAP places a load as early after the previous ack as the words contract allows.
# The FREQ 21 and 22 loads walk path A onto WORST_PHASE: a load taken on phase p starts
# the new words on phase p + FREQ of the old words, and FREQ 17 then moves A one phase a
# period. The FREQ 16 load after FREQ 30 comes in the period after the 16 to 30 ack, the
# two loads in successive periods. The runs take about equal time, the to17 run with the
# last reset's release.
ASAP = None
LOAD_RUNS = {
    "to17": [
        (21, 0, -CLEAR, None), (16, 0, -CLEAR, (WORST_PHASE - 21) % 8),
        (17, 0, -EDGE_MARGIN, WORST_PHASE),
        (22, 0, -CLEAR, None), (16, 0, -CLEAR, (WORST_PHASE - 22) % 8),
        (16, 7, -MID, None), (16, 0, -MID, None),
        (17, 0, EDGE_MARGIN, WORST_PHASE),
    ],
    "to16": [
        (30, 0, -MID, None), (16, 0, ASAP, None),
        (17, 0, -CLEAR, None), (16, 0, EDGE_MARGIN, WORST_PHASE),
        (22, 0, -CLEAR, None), (17, 0, -CLEAR, (WORST_PHASE - 22 - 2 * 17) % 8),
        (16, 0, -EDGE_MARGIN, WORST_PHASE),
        (64, 0, -MID, None), (16, 0, -MID, None),
    ],
}

# The heal run starts in reset from corrupted toggles. Its ph0 edges give the load runs
# their clock, and its healed periods the output's lag. It ends after five output rises,
# which show two wrong periods and the two right ones after them.
HEAL_RELEASE = 0.5e-9
HEAL_END = HEAL_RELEASE + (2 * fa_measure.PHASES + fa_measure.FIRST_TARGET + 4 * 16 + 8) / (8 * VCO_HZ)

# rstb is pulled low after every run's loads, half a VCO cycle before the ck3 edge that
# opens the window of a commit, so the reset arrives while that commit's pulse is owed
FALL_LEAD = 4

# Each reset holds rstb low long enough for the pulse in flight to complete. In the to17
# run load toggles with other words in the middle of it, and rstb is released 4 steps after
# a ph3 edge, after which the check ends RESET_TAIL steps after the third output rise.
RESET_LOW = 2.0e-9
RESET_WORDS = (41, 5)
RESET_PHASE = 4
RESET_TAIL = 1


def heal_run(cfg, band, vctrl):
    """The settled rising edges of ph0 and the output's edges, from corrupted toggles in reset."""
    probes = ("v(ph0)", "v(out)")
    body = deck_body(cfg, band, vctrl, [HEAL_RELEASE], [], HEAL_END, start_state(cfg, corrupt=True),
                     probes=probes, max_step=MAX_STEP)
    where = spice.run("heal", "Adder released from corrupted toggles, and the VCO phase of the load runs' start",
                      body, cfg, stop_time=HEAL_END)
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
    """Median lag in phase steps of the last count output rises behind the ph0 edge before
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
    return float(np.median(lags))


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


def model_span(loads, release):
    """VCO cycles of the model that cover loads and their checks."""
    last = max([release] + [t for t, _, _ in loads])
    return int(last - release) // fa_measure.PHASES + 8 * (HOLD + 6)


def ready_rise(loads, release, lag):
    """Output rise after which the next load may arrive, and the latest ack of the newest
    load. The next load's arrival period and the one after it, which it cannot change, must
    close the newest load's held periods, for an arrival on time or LATE_STEPS late."""
    hold = hold_periods(loads[-1][1])
    ready, acked = -np.inf, -np.inf
    *earlier, (arrival, freq, dmode) = loads
    for late in (0, LATE_STEPS):
        moved = [*earlier, (arrival + late, freq, dmode)]
        closing = fa_measure.model_settle(moved, release, hold, lag=lag)[1]
        a, _, _, acks = fa_measure.simulate(model_span(moved, release), loads=moved, release=release, lag=lag)
        ready = max(ready, a[a < closing][-2] + lag)
        acked = max(acked, acks[-1])
    return ready, acked


def schedule(plan, release, lag, lead):
    """Load times in phase steps, each placed against a modelled output rise, lag steps
    behind its A edge, with the words lead steps ahead of the load. Returns the loads and
    the model's A edges and acks."""
    loads = []
    a, _, _, acks = fa_measure.simulate(model_span(loads, release), release=release, lag=lag)
    ready, acked = a[0] + lag, -np.inf
    for freq, dmode, offset, phase in plan:
        earliest = acked + fa_measure.ACK_MARGIN + lead
        if offset is ASAP:
            time = max(ready + EDGE_MARGIN, earliest)
        else:
            edges = a[(a + lag + offset > ready) & (a + lag + offset >= earliest)]
            if phase is not None:
                edges = edges[edges % fa_measure.PHASES == phase]
            if edges.size == 0:
                raise fa_measure.MeasureError(f"no A edge for the load of FREQ {freq}, Dmode {dmode}")
            time = float(edges[0] + lag + offset)
        loads.append((time, freq, dmode))
        a, _, _, acks = fa_measure.simulate(model_span(loads, release), loads=loads, release=release, lag=lag)
        ready, acked = ready_rise(loads, release, lag)
    return loads, a, acks


def check_loads(clock, rises, falls, loads, start_words, predicted):
    """Cycles to settle and runts for each load, from the measured output edges."""
    step = clock.step
    worst, runts = 0, 0
    words = start_words
    for index, (arrival, freq, dmode) in enumerate(loads):
        load_time = clock.time(arrival)

        # end with the period after the one in which the next load arrives, the last it cannot change
        end = rises[-1] + step
        if index + 1 < len(loads):
            following = rises[rises >= clock.time(loads[index + 1][0])]
            if following.size > 1:
                end = following[1] + step / 2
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
        widths = [w for w in pulses(rises, falls) if begin <= w[0] and w[0] + w[1] <= end]
        limit = fa_measure.runt_limit(words, (freq, dmode), step)
        short = fa_measure.runt_count(widths, limit, step / 2)
        spice.progress(f"FREQ {words[0]} Dmode {words[1]} to FREQ {freq} Dmode {dmode}: load "
                       f"{offset:.1f} steps after an output rise and {ahead} before the next, "
                       f"{cycles} cycles (model {predicted[index]}), {short} runts")
        worst = max(worst, cycles)
        runts += short
        words = (freq, dmode)
    return worst, runts


def fall_step(c_edges, after):
    """Step at which rstb falls, after after: FALL_LEAD steps before the ck3 edge that opens
    the window of a commit."""
    windows = fa_measure.PHASES * (np.sort(c_edges) // fa_measure.PHASES - 1) + fa_measure.EDGE_PHASE
    later = windows[windows - FALL_LEAD > after]
    if later.size == 0:
        raise fa_measure.MeasureError(f"no commit after step {after}")
    return float(later[0] - FALL_LEAD)


def owed_edges(loads, release, fall, lag):
    """Least and most output edges that the model gives after rstb falls: the rest of the
    running clock until the reset arrives, and the pulse of the last commit. An edge within
    LATE_STEPS of the fall may land on either side of it."""
    a, b, _, _ = fa_measure.simulate(model_span(loads, release) + 16, loads=loads, release=release, lag=lag,
                                     fall=fall)
    edges = np.concatenate([a, b]) + lag
    return int(np.count_nonzero(edges > fall + LATE_STEPS)), int(np.count_nonzero(edges > fall - LATE_STEPS))


def check_fall(rises, falls, fall, until, words, owed, step):
    """Whether the output gives the owed edges (least, most) after rstb falls, every pulse
    that ends after the fall is whole against the words' table, and the output then rests
    low until until."""
    high = fa_measure.high_steps(*words) * step
    low = words[0] * step - high
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    begin = fall - 2 * words[0] * step
    rises = rises[(rises > begin) & (rises <= until)]
    falls = falls[(falls > begin) & (falls <= until)]
    try:
        widths = [w for w in pulses(rises, falls) if w[0] + w[1] > fall]
    except fa_measure.MeasureError as error:
        spice.progress(f"rstb falls: {error}")
        return False
    whole = all(abs(width - (high if level else low)) <= step / 2 for _, width, level in widths)
    resting = falls.size > 0 and (rises.size == 0 or falls[-1] > rises[-1])
    edges = int(np.count_nonzero(rises > fall) + np.count_nonzero(falls > fall))
    spice.progress(f"rstb falls: {edges} output edges after it (model {owed[0]} to {owed[1]}), "
                   f"{'every pulse whole' if whole else 'a cut pulse'}, "
                   f"{'then the output rests low' if resting else 'no rest'}")
    return whole and resting and owed[0] <= edges <= owed[1]


def check_end(release, lag):
    """Step at which the check of a release ends: the model's third A edge after it, and the
    output's lag and RESET_TAIL on top."""
    a, _, _, _ = fa_measure.simulate(8, release=release, lag=lag)
    if a.size < 3:
        raise fa_measure.MeasureError(f"the model gives {a.size} A edges after the release at step {release}")
    return float(a[2] + lag + RESET_TAIL)


def reset_release(fall, step):
    """Release RESET_LOW after fall, RESET_PHASE steps after a ph3 edge, in phase steps."""
    earliest = fall + RESET_LOW / step
    cycle = int(np.ceil((earliest - fa_measure.EDGE_PHASE - RESET_PHASE) / fa_measure.PHASES))
    return float(fa_measure.PHASES * cycle + fa_measure.EDGE_PHASE + RESET_PHASE)


def clock_at_16(rises, falls, begin, end, step):
    """Whether the last two periods between begin and end are FREQ 16, Dmode 0."""
    edges = rises[(rises > begin) & (rises < end)]
    if edges.size < 3:
        return False
    periods = np.diff(edges[-3:])
    highs = [falls[falls > r][0] - r for r in edges[-3:-1]]
    return bool(np.all(np.abs(periods - 16 * step) < step / 4)
                and np.all(np.abs(np.array(highs) - 8 * step) < step / 4))


def check_release(wave, rises, falls, release, free, stop, step, level):
    """Whether the release gives FREQ 16, Dmode 0 before stop, with ack still from free on
    and equal to load at stop."""
    ok = clock_at_16(rises, falls, release, stop, step)
    toggles = np.concatenate([crossings(wave["time"], wave["ack"], level, e) for e in ("rise", "fall")])
    moved = int(np.count_nonzero((toggles > free) & (toggles < stop)))
    end = np.searchsorted(wave["time"], stop) - 1
    equal = (wave["ack"][end] > level) == (wave["load"][end] > level)
    spice.progress(f"rstb released with load toggled and FREQ {RESET_WORDS[0]}, Dmode {RESET_WORDS[1]} on the "
                   f"pins: {'clock at FREQ 16, Dmode 0' if ok else 'no correct clock'}, {moved} ack toggles "
                   f"once out of reset, ack {'equal to' if equal else 'unlike'} load")
    return ok and moved == 0 and equal


def heal_periods(rises, falls, end, step, begin=0.0):
    """Wrong periods from the first output rise after begin until the output holds FREQ 16,
    Dmode 0 to end."""
    # Five rises show two wrong periods and the two good ones after them. A start that needs
    # more wrong periods shows fewer good ones at the end and counts as never healed.
    edges = rises[(rises > begin) & (rises < end)]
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


def plan_run(name, lag, step):
    """Steps of a load run: the loads, the model's acks, the fall of rstb, the release after
    it (or None) and the end of the run."""
    lead = WORD_LEAD / step
    loads, _, acks = schedule(LOAD_RUNS[name], START, lag, lead)

    # pull rstb low once the last load's held periods have closed, even for a late arrival
    hold = hold_periods(loads[-1][1])
    closing = max(fa_measure.model_settle(loads, START, hold, late, lag=lag)[1] for late in (0, LATE_STEPS))
    _, _, commits, _ = fa_measure.simulate(model_span(loads, START) + 16, loads=loads, release=START, lag=lag)
    fall = fall_step(commits, closing + lag)
    if name != "to17":
        return loads, acks, fall, None, fall + RESET_LOW / step
    release = reset_release(fall, step)
    return loads, acks, fall, release, check_end(release, lag)


def load_run(cfg, band, vctrl, clock, lag, name):
    """From initial conditions: rstb released at FREQ 16, Dmode 0, the loads, and rstb pulled
    low; in the to17 run also a release with load toggled and other words on the pins. lag is
    the output's lag behind its A edge, in phase steps."""
    loads, acks, fall, release, stop = plan_run(name, lag, clock.step)
    load_times = [(float(clock.time(t)), f, d) for t, f, d in loads]
    releases = [float(clock.time(START))]
    if release is not None:
        releases.append(float(clock.time(release)))
        load_times.append((float(clock.time((fall + release) / 2)), *RESET_WORDS))
    fall_time, stop_time = float(clock.time(fall)), float(clock.time(stop))

    probes = ("v(out)", "v(ack)", "v(load)")
    body = deck_body(cfg, band, vctrl, releases, load_times, stop_time, start_state(cfg, corrupt=False),
                     probes=probes, max_step=MAX_STEP, falls=[fall_time])
    where = spice.run(name, f"Adder loads of FREQ and Dmode and an rstb reset, run {name}", body,
                      cfg, stop_time=stop_time)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["out", "ack", "load"])
    level = cfg["vdd"] / 2
    rises = crossings(wave["time"], wave["out"], level, "rise")
    falls = crossings(wave["time"], wave["out"], level, "fall")
    first = releases[0]
    running = (rises > first) & (rises < fall_time)
    predicted = [fa_measure.model_settle(loads[:index + 1], START, hold_periods(freq), lag=lag)[0]
                 for index, (_, freq, _) in enumerate(loads)]
    worst, runts = check_loads(clock, rises[running], falls[(falls > first) & (falls < fall_time)], loads,
                               fa_measure.RESET_WORDS, predicted)

    # one ack toggle per load at the output rise of its first new period
    toggles = np.sort(np.concatenate([crossings(wave["time"], wave["ack"], level, e) for e in ("rise", "fall")]))
    toggles = toggles[(toggles > first) & (toggles < fall_time)]
    # A wrong ack is the circuit's failure, not the bench's, so it is counted and the run's
    # cycles and runts are still given.
    try:
        expected = fa_measure.rises_after(rises, clock.time(np.array(acks) - lag), clock.step, OUTPUT_LAG)
        delay = fa_measure.check_acks(toggles, expected, clock.step)
        spice.progress(f"run {name}: {len(acks)} acks, each {delay:.2f} steps after its output rise")
        ack_failures = 0
    except fa_measure.MeasureError as error:
        spice.progress(f"run {name}: acks fail: {error}")
        ack_failures = 1

    # every pulse after the fall of rstb whole, then the output low until the release or the end
    rest = releases[-1] if release is not None else stop_time
    owed = owed_edges(loads, START, fall, lag)
    failures = 0 if check_fall(rises, falls, fall_time, rest, loads[-1][1:], owed, clock.step) else 1
    if release is not None:
        free = float(clock.time(fa_measure.release_edge(release) + fa_measure.ACK_WINDOW[1]))
        failures += 0 if check_release(wave, rises, falls, releases[-1], free, stop_time, clock.step, level) else 1
    return worst, runts, failures, ack_failures


def main():
    cfg = spice.corner()
    spice.progress(f"corner {cfg['name']}: VCO to {VCO_HZ / 1e9:.1f} GHz")
    band, vctrl = vco_char.find_vctrl(cfg, VCO_HZ, Path(cfg["dir"]) / "vctrl")
    ph0, rises, falls = heal_run(cfg, band, vctrl)
    clock = Clock(ph0)
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V, VCO period {clock.period * 1e12:.2f} ps")

    # toggles left corrupted through reset must heal within two periods of the release
    wrong = heal_periods(rises, falls, HEAL_END, clock.step, begin=HEAL_RELEASE)
    spice.progress(f"corrupted toggles: {wrong} wrong periods before FREQ 16, Dmode 0 holds")
    lag = output_lag(ph0, rises, clock.step)
    spice.progress(f"output rises {lag:.2f} steps after ph0 once healed, loads placed for it")

    # the two load runs side by side
    runs = spice.parallel([lambda n=n: load_run(cfg, band, vctrl, clock, lag, n) for n in LOAD_RUNS], limit=2)
    failures = sum(run[2] for run in runs)
    ack_failures = sum(run[3] for run in runs)
    worst = max(max(run[0] for run in runs), wrong if wrong > HOLD else 0)
    spice.figure("cycles", NEVER if failures or ack_failures else worst)
    spice.figure("runts", sum(run[1] for run in runs))
    spice.figure("rstb_failures", failures)
    spice.figure("ack_failures", ack_failures)


if __name__ == "__main__":
    spice.bench_main(main, "switching")
