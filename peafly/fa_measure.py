# Flying adder cycle model and measures

import bisect
from dataclasses import dataclass

import numpy as np

from peafly.measure import MeasureError

PHASES = 8
EDGE_PHASE = 3
FREQ_RANGE = (16, 64)
DMODE_RANGE = (0, 7)
RESET_WORDS = (16, 0)

# path C commits this many steps before path A's target
COMMIT_LEAD = 8

# path A's reset target, in steps after the start of the VCO cycle whose ck3 edge ends the reset
FIRST_TARGET = 32

# Steps from an ack in the model to the word change that may follow it. The ack pin and the
# closing of the word latches follow the output rise by the sampler's and the ack driver's delay.
ACK_MARGIN = 3

# Steps from the output rise to the ack toggle that answers it: the sampler's and the ack
# driver's delay, within half a VCO cycle.
ACK_WINDOW = (0.0, 4.0)


def high_steps(freq, dmode):
    """High time in phase steps from the duty table."""
    check_words(freq, dmode)
    return freq // 2 - dmode


def check_words(freq, dmode):
    if int(freq) != freq or not FREQ_RANGE[0] <= freq <= FREQ_RANGE[1]:
        raise MeasureError(f"FREQ {freq} outside {FREQ_RANGE[0]} to {FREQ_RANGE[1]}")
    if int(dmode) != dmode or not DMODE_RANGE[0] <= dmode <= DMODE_RANGE[1]:
        raise MeasureError(f"Dmode {dmode} outside {DMODE_RANGE[0]} to {DMODE_RANGE[1]}")
    if freq // 2 - dmode < 1:
        raise MeasureError(f"Dmode {dmode} has no entry at FREQ {freq}")


@dataclass(frozen=True)
class Words:
    """Words in the form the adder adds them to its targets: the period and the high time in steps."""
    freq: int
    high: int

    @classmethod
    def of(cls, freq, dmode):
        return cls(int(freq), high_steps(freq, dmode))


def release_edge(time):
    """The ck3 edge at which a change of rstb at time reaches the synchronised reset: the
    first at or after time + 8, two synchroniser flops on."""
    return PHASES * int(np.ceil((time + PHASES - EDGE_PHASE) / PHASES)) + EDGE_PHASE


def simulate(cycles, loads=(), release=0, freq=16, dmode=0, *, lag, fall=None):
    """Edges of paths A, B and C and the ack toggles, in phase steps.

    rstb is released at release and, given fall, pulled low again at fall. loads is a list
    of (time, freq, dmode): at each time load toggles and the pins take the new words; freq
    and dmode are the pins before the first. The output rises lag steps after each A edge,
    and the sampler takes load at each output rise, so a load is seen by the first rise at
    or after it. In reset the sampler runs on ck3 and ack follows it one edge behind. Edges
    are given up to cycles VCO cycles after the one that ends the reset. Returns
    (a_edges, b_edges, c_edges, acks), where acks lists the steps at which ack toggled.
    """
    check_words(freq, dmode)
    for _, f, d in loads:
        check_words(f, d)
    if not 0 < lag < FREQ_RANGE[0] - COMMIT_LEAD:
        raise MeasureError(f"output lag {lag} steps, the sample must fall between an A edge and the next commit")
    loads = sorted(loads)
    times = [t for t, _, _ in loads]
    words = [Words.of(freq, dmode)] + [Words.of(f, d) for _, f, d in loads]

    def level(time):
        return bisect.bisect_right(times, time) % 2

    def pins(time):
        return words[bisect.bisect_right(times, time)]

    start = release_edge(release)
    end = start - EDGE_PHASE + PHASES * (cycles + 1)
    stop = np.inf
    if fall is not None:
        if fall <= release:
            raise MeasureError(f"rstb falls at step {fall}, not after its release at {release}")
        stop = release_edge(fall)

    # the last two ck3 samples in reset
    sample, ack = level(start), level(start - PHASES)
    running = Words.of(*RESET_WORDS)
    target = start - EDGE_PHASE + FIRST_TARGET
    a_edges, b_edges, c_edges, acks = [], [], [], []
    edge = stop + PHASES

    def reset_samples(until):
        # once in reset, the sampler runs on ck3 again and ack follows it one edge behind
        nonlocal edge, sample, ack
        while edge < until:
            if ack != sample:
                acks.append(edge)
            ack, sample = sample, level(edge)
            edge += PHASES

    while target < end:
        # commit, unless rst was high at the ck3 edge that opens its window
        commit = target - COMMIT_LEAD
        if PHASES * (commit // PHASES - 1) + EDGE_PHASE >= stop:
            break
        reset_samples(commit)
        write = sample ^ ack
        chosen = pins(commit) if write else running
        step = (pins(target) if write else running).freq
        c_edges.append(commit)
        a_edges.append(target)
        b_edges.append(target + chosen.high)

        # sample at the output rise; ack answers a write, and the word latches close with it or with rst
        rise = target + lag
        if rise <= stop:
            ack ^= write
            sample = level(rise)
            if write:
                acks.append(rise)
                if sample == ack:
                    running = pins(rise)
        elif write:
            running = pins(stop)
        target += step
    reset_samples(end)

    b_edges = np.array(b_edges)
    return np.array(a_edges), b_edges[b_edges < end], np.array(c_edges), acks


def dmode_sweep(lag, lead, after_rise, release_phase, hold=32, freq=16, cycles=2, resolution=0.125):
    """Load offsets in phase steps after the rstb release for Dmode 1 to 7 in turn, and the
    latest end of the sweep, the A edge that closes the last Dmode's periods.

    The first load comes after_rise steps after the first output rise of a release
    release_phase steps after ph3, and each later one hold steps after it. Every release
    phase against ph3 is then tried with the same offsets, and each must give Dmode 0 (from
    the release, its first period counted) and every later Dmode exactly cycles periods,
    and must ack every load at least ACK_MARGIN steps before the words of the next change
    (lead steps ahead of its load), or the sweep fails.
    """
    release = PHASES * 10 + EDGE_PHASE + release_phase
    first = release_edge(release) - EDGE_PHASE + FIRST_TARGET + lag - release
    offsets = [first + after_rise + (dmode - 1) * hold for dmode in range(1, 8)]
    latest = None
    for phase in np.arange(0, PHASES, resolution):
        release = PHASES * 10 + EDGE_PHASE + phase
        loads = [(release + o, freq, dmode + 1) for dmode, o in enumerate(offsets)]
        span = int(offsets[-1] + 4 * hold) // PHASES + 20
        a, b, _, acks = simulate(span, loads=loads, release=release, lag=lag)
        order = [freq // 2 - (b[b > t][0] - t) for t in a[:-1]]
        counts = [order.count(d) for d in range(8)]
        if any(c != cycles for c in counts[:7]) or counts[7] < cycles or order[0] != 0:
            raise MeasureError(f"release phase {phase}: periods per Dmode {counts}")
        if ack_margin(loads, acks, lead) < ACK_MARGIN:
            raise MeasureError(f"release phase {phase}: words change before the previous ack")
        end = a[order.index(7) + cycles] - release
        latest = end if latest is None else max(latest, end)
    return offsets, float(latest)


def ack_margin(loads, acks, lead):
    """Least time in phase steps from the ack of a load to the change of the next load's
    words, lead steps ahead of it. Fails when a load is never acked."""
    margin = np.inf
    times = sorted(t for t, _, _ in loads)
    for this, following in zip(times, times[1:]):
        later = [x for x in acks if x > this]
        if not later:
            raise MeasureError(f"the load at step {this} is never acked")
        margin = min(margin, following - lead - later[0])
    return margin


def runt_count(widths, limit, tolerance):
    """Pulses narrower than limit by more than tolerance; widths are (start, width, level).

    Every legal pulse is a whole number of phase steps, so a tolerance of half a step
    separates a short pulse from one that is late by a few picoseconds.
    """
    if not widths:
        raise MeasureError("no pulses")
    return sum(1 for _, w, _ in widths if w < limit - tolerance)


def runt_limit(old, new, step=1.0):
    """Narrowest legal pulse: the narrower of the old and new table's high and low pulses."""
    widths = []
    for freq, dmode in (old, new):
        high = high_steps(freq, dmode)
        widths += [high, freq - high]
    return min(widths) * step


def duty_by_dmode(rises, falls, freq, period):
    """Duty error of every whole cycle, grouped by the Dmode whose high time it is nearest.

    Table entries lie one phase step apart, so a cycle whose high time lies more than
    0.45 of a step from every entry fails, because then it belongs to no Dmode.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    step = period / freq
    highs = {d: high_steps(freq, d) * step for d in range(DMODE_RANGE[0], DMODE_RANGE[1] + 1)
             if freq // 2 - d >= 1}
    found = {}
    for r0, r1 in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > r0) & (falls < r1)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {r0:.4g} s")
        high = inside[0] - r0
        dmode = min(highs, key=lambda d: abs(highs[d] - high))
        if abs(highs[dmode] - high) > 0.45 * step:
            raise MeasureError(f"high time {high:.4g} s at {r0:.4g} s matches no Dmode")
        found.setdefault(dmode, []).append(high / (r1 - r0) - highs[dmode] / period)
    return found


def duty_statistics(errors):
    """Mean and sigma of the duty error for each Dmode over runs, and the worst |mean| + 3 sigma.

    errors maps Dmode to a list with one error (fraction of the period) per run. Sigma is
    the sample standard deviation over runs (ddof = 1). Returns (stats, worst) where stats
    maps Dmode to (mean, sigma).
    """
    if not errors:
        raise MeasureError("no duty errors")
    stats = {}
    for dmode, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size < 2:
            raise MeasureError(f"Dmode {dmode}: {values.size} runs, need at least 2")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"Dmode {dmode}: duty error holds NaN")
        stats[dmode] = (float(values.mean()), float(values.std(ddof=1)))
    worst = max(abs(m) + 3 * s for m, s in stats.values())
    return stats, worst


def settle_count(rises, load_time, new_period, tolerance, hold=3, falls=None, new_high=None):
    """Output cycles, counted from the one in which the load arrives, until every later
    cycle has the new period (and, given falls and new_high, the new high time) within
    tolerance, for at least hold cycles."""
    rises = np.asarray(rises, dtype=float)
    before = rises[rises <= load_time]
    if before.size == 0:
        raise MeasureError("no rising edge before the load")
    after = rises[rises >= before[-1]]
    periods = np.diff(after)
    if periods.size < hold + 1:
        raise MeasureError(f"{periods.size} periods after the load, need {hold + 1}")
    good = np.abs(periods - new_period) <= tolerance
    if new_high is not None:
        if falls is None:
            raise MeasureError("a high time needs the falling edges")
        falls = np.asarray(falls, dtype=float)
        for i, (r0, r1) in enumerate(zip(after[:-1], after[1:])):
            inside = falls[(falls > r0) & (falls < r1)]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} falling edges in the cycle at {r0:.4g} s")
            good[i] &= abs(inside[0] - r0 - new_high) <= tolerance
    if not good[-hold:].all():
        raise MeasureError("the new period never holds")
    bad = np.nonzero(~good)[0]
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def model_settle(loads, release=0, hold=2, late=0.0, *, lag, cycles=None):
    """Cycles the model takes to settle after the last of loads, counted from output rises
    lag steps after the A edges, and the A edge that closes its hold periods. late moves
    that load's arrival by a number of phase steps."""
    if not loads:
        raise MeasureError("no load to settle")
    *earlier, (arrival, freq, dmode) = loads
    arrival += late
    if cycles is None:
        cycles = int(max(arrival - release, 0)) // PHASES + PHASES * (hold + 6)
    a, b, _, _ = simulate(cycles, loads=[*earlier, (arrival, freq, dmode)], release=release, lag=lag)
    before = a[a + lag <= arrival]
    if before.size == 0:
        raise MeasureError(f"no output rise before the load at step {arrival}")
    after = a[a >= before[-1]]
    count = settle_count(after + lag, arrival, freq, 0.01, hold=hold, falls=b + lag,
                         new_high=high_steps(freq, dmode))
    return count, int(after[count + hold])


class PhaseGrid:
    """Phase steps of the cycle model against time, from the rising edges of ph0 in a run.

    Step 0 is the first ph0 edge after `after`, and steps between edges are linear in
    time, so the grid follows a VCO whose period drifts.
    """

    def __init__(self, ph0_rises, after=0.0):
        edges = np.asarray(ph0_rises, dtype=float)
        edges = edges[edges > after]
        if edges.size < 4:
            raise MeasureError(f"{edges.size} ph0 edges after {after:.4g} s, need 4")
        periods = np.diff(edges)
        if np.any(periods <= 0) or periods.max() > 1.5 * np.median(periods):
            raise MeasureError("ph0 edges are not a steady clock")
        self.edges = edges
        self.step = float(np.median(periods)) / PHASES

    def steps(self, time):
        index = np.arange(self.edges.size) * PHASES
        return float(np.interp(time, self.edges, index, left=np.nan, right=np.nan)) if np.isscalar(time) \
            else np.interp(time, self.edges, index, left=np.nan, right=np.nan)

    def times(self, steps):
        index = np.arange(self.edges.size) * PHASES
        values = np.interp(np.asarray(steps, dtype=float), index, self.edges, left=np.nan, right=np.nan)
        if np.any(np.isnan(values)):
            raise MeasureError("a model edge lies outside the run")
        return values


def duty_by_period(rises, falls, a_edges, dmodes, freq, step, lag=(-1.0, 5.0), skip=0):
    """Duty error of every period the model names, kept by Dmode and by the parity of the
    period's place after the release.

    a_edges are the model's A edges in seconds and dmodes the Dmode of the period that
    starts at each. Each period must start with one output rise within lag steps of its
    A edge, last FREQ steps and stay high for the table's high time, both within 0.45 of
    a step. The first skip periods are left out. Returns {dmode: (even error, odd error)}
    as fractions of the period, from the first period of each parity, and fails unless
    every Dmode has both.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasureError("fewer than two output rises")
    found = {}
    for index, (edge, dmode) in enumerate(zip(a_edges, dmodes)):
        window = rises[(rises >= edge + lag[0] * step) & (rises < edge + lag[1] * step)]
        if index + 1 >= len(a_edges) or rises[-1] < a_edges[index + 1] + lag[0] * step:
            break
        if index < skip:
            continue
        if window.size != 1:
            raise MeasureError(f"{window.size} output rises near the A edge at {edge:.4g} s")
        start = window[0]
        following = rises[rises > start + step / 2]
        inside = falls[(falls > start) & (falls < following[0])] if following.size else []
        if following.size == 0 or len(inside) != 1:
            raise MeasureError(f"the period at {start:.4g} s has no end or not one fall")
        period = following[0] - start
        high = inside[0] - start
        table = high_steps(freq, dmode)
        if abs(period / step - freq) > 0.45 or abs(high / step - table) > 0.45:
            raise MeasureError(f"period {period / step:.2f} and high {high / step:.2f} steps at "
                               f"{start:.4g} s, expected {freq} and {table} (Dmode {dmode})")
        found.setdefault(dmode, {}).setdefault(index % 2, high / period - table / freq)
    missing = [d for d in range(DMODE_RANGE[0], DMODE_RANGE[1] + 1)
               if freq // 2 - d >= 1 and len(found.get(d, {})) != 2]
    if missing:
        raise MeasureError(f"Dmodes {missing} lack an even or an odd period")
    return {d: (errors[0], errors[1]) for d, errors in found.items()}


def rises_after(rises, a_edges, step, window):
    """The one output rise within window (steps from, steps to) of each A edge, in seconds."""
    rises = np.asarray(rises, dtype=float)
    found = []
    for edge in np.asarray(a_edges, dtype=float):
        inside = rises[(rises >= edge + window[0] * step) & (rises < edge + window[1] * step)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} output rises near the A edge at {edge:.4g} s")
        found.append(inside[0])
    return np.array(found)


def check_acks(toggles, expected, step, window=ACK_WINDOW):
    """Delay in steps of every ack toggle behind its expected output rise.

    There must be exactly one toggle for each expected rise. Their median delay must lie
    within window (steps after the rise), and each toggle within one step of it, or the
    check fails.
    """
    toggles = np.sort(np.asarray(toggles, dtype=float))
    expected = np.sort(np.asarray(expected, dtype=float))
    if expected.size == 0:
        raise MeasureError("no ack expected")
    if toggles.size != expected.size:
        raise MeasureError(f"{toggles.size} ack toggles for {expected.size} loads")
    delays = (toggles - expected) / step
    median = float(np.median(delays))
    if not window[0] < median < window[1]:
        raise MeasureError(f"ack comes {median:.2f} steps after its output rise, outside {window[0]} to {window[1]}")
    worst = np.abs(delays - median).max()
    if worst > 1:
        raise MeasureError(f"an ack is {worst:.2f} steps off its rise")
    return median


def phase_spacing(phases, start, stop):
    """Mean error in seconds of each phase's rising edge against k/8 of the VCO period
    after ph0, over the cycles between start and stop; phases lists the rising edges of
    ph0 to ph7."""
    if len(phases) != PHASES:
        raise MeasureError(f"{len(phases)} phases, need {PHASES}")
    ph0 = np.asarray(phases[0], dtype=float)
    ph0 = ph0[(ph0 >= start) & (ph0 <= stop)]
    if ph0.size < 3:
        raise MeasureError("fewer than three ph0 edges")
    errors = np.zeros(PHASES)
    for k in range(1, PHASES):
        edges = np.asarray(phases[k], dtype=float)
        values = []
        for e0, e1 in zip(ph0[:-1], ph0[1:]):
            inside = edges[(edges > e0) & (edges < e1)]
            if inside.size != 1:
                raise MeasureError(f"{inside.size} edges of ph{k} in the VCO cycle at {e0:.4g} s")
            values.append(inside[0] - e0 - k * (e1 - e0) / PHASES)
        errors[k] = np.mean(values)
    return errors


def phase_spread(spacing):
    """Largest 3 sigma over draws (rows) of the spacing error of any phase (columns)."""
    spacing = np.asarray(spacing, dtype=float)
    if spacing.ndim != 2 or spacing.shape[0] < 2 or spacing.shape[1] != PHASES:
        raise MeasureError(f"spacing of shape {spacing.shape}, need draws by {PHASES}")
    return float(3 * spacing[:, 1:].std(axis=0, ddof=1).max())
