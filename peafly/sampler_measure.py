# Sampler regeneration measures

import math

import numpy as np

from peafly.measure import MeasureError, crossings

# a resolved output lies within this share of the supply from a rail
RAIL_SHARE = 0.1

SECONDS_PER_YEAR = 365.25 * 24 * 3600


def bisect(captures, early, late, steps):
    """Data-to-clock offsets that bracket the metastable one after a fixed number of halvings.

    captures(offset) tells whether the sampler takes the new data level at that offset. It
    must at the early end of the bracket and must not at the late end.
    """
    if not early < late:
        raise MeasureError(f"bracket from {early:.4g} s to {late:.4g} s is empty or reversed")
    if steps < 1:
        raise MeasureError("need at least one bisection step")
    if not captures(early):
        raise MeasureError(f"data at {early:.4g} s from the clock is not taken")
    if captures(late):
        raise MeasureError(f"data at {late:.4g} s from the clock is still taken")

    for _ in range(steps):
        middle = 0.5 * (early + late)
        if captures(middle):
            early = middle
        else:
            late = middle
    return early, late


def final_level(v, vdd):
    """1 or 0 for an output that ends near a rail; an output left between them fails."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.isfinite(v[-1]):
        raise MeasureError("output waveform is empty or not finite")
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    if v[-1] >= (1 - RAIL_SHARE) * vdd:
        return 1
    if v[-1] <= RAIL_SHARE * vdd:
        return 0
    raise MeasureError(f"output ends at {v[-1]:.3f} V, between the rails: not resolved")


def clock_edge(t, ck, vdd):
    """The one rising edge of the sampling clock."""
    edges = crossings(t, ck, vdd / 2, "rise")
    if edges.size != 1:
        raise MeasureError(f"{edges.size} rising clock edges where one was expected")
    return float(edges[0])


def resolution_time(early, late, vdd):
    """Time from the clock edge until the outputs of a pair of runs lie vdd/2 apart.

    early and late are (time, ck, q) of runs equally far before and after the metastable
    offset. The early run must end high and the late one low. Both stay together while the
    latch hangs, so their separation measures regeneration on both sides at once, whatever
    level q hangs at.
    """
    (t_early, ck_early, q_early), (t_late, ck_late, q_late) = early, late
    if final_level(q_early, vdd) != 1:
        raise MeasureError("the early run does not end high")
    if final_level(q_late, vdd) != 0:
        raise MeasureError("the late run does not end low")
    edge = 0.5 * (clock_edge(t_early, ck_early, vdd) + clock_edge(t_late, ck_late, vdd))

    # both outputs on one time base
    t = np.union1d(t_early, t_late)
    apart = np.interp(t, t_early, q_early) - np.interp(t, t_late, q_late)
    times = crossings(t, apart, vdd / 2, "rise")
    times = times[times > edge]
    if times.size == 0:
        raise MeasureError("the pair never lies vdd/2 apart after the clock edge")
    return float(times[0] - edge)


def fit_regeneration(offsets, times, tolerance=0.25):
    """tau and the window T0 from resolution times t_r at offsets dt from the metastable one.

    t_r = -tau ln(2|dt| / T0), so data is still unresolved at time t when it falls in a
    window T0 exp(-t/tau) wide around the metastable offset. t_r is counted from the clock
    edge, so T0 takes up the clock-to-output delay. Times must rise strictly as |dt| falls,
    and no point may lie off the line by more than tolerance of one decade's time.
    """
    offsets = np.abs(np.asarray(offsets, dtype=float))
    times = np.asarray(times, dtype=float)
    if offsets.ndim != 1 or offsets.shape != times.shape:
        raise MeasureError("offsets and resolution times differ in shape")
    if offsets.size < 3:
        raise MeasureError("need at least three offsets for the fit")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(times))):
        raise MeasureError("offsets or resolution times hold NaN or infinity")
    if np.any(offsets <= 0):
        raise MeasureError("an offset is zero")

    # largest offset first
    order = np.argsort(-offsets)
    offsets, times = offsets[order], times[order]
    if np.any(np.diff(offsets) >= 0):
        raise MeasureError("two offsets are equal")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("resolution time does not rise as the offset falls")

    # t_r = a - tau ln|dt|, so T0 = 2 exp(a / tau)
    log_offsets = np.log(offsets)
    slope, intercept = np.polyfit(log_offsets, times, 1)
    tau = -slope
    if tau <= 0:
        raise MeasureError(f"regeneration time constant {tau:.3g} s is not positive")
    worst = np.max(np.abs(times - (intercept + slope * log_offsets)))
    if worst > tolerance * tau * math.log(10):
        raise MeasureError(f"a resolution time lies {worst * 1e12:.2f} ps off the fitted line")
    window = 2 * math.exp(intercept / tau)
    return tau, window


def mtbf(tau, window, resolve, f_clock, f_data):
    """Mean time between failures in seconds: MTBF = exp(t_r/tau) / (T0 f_clk f_data)."""
    for name, value in (("tau", tau), ("window", window), ("clock rate", f_clock), ("data rate", f_data)):
        if not value > 0:
            raise MeasureError(f"{name} {value} is not positive")
    if resolve < 0:
        raise MeasureError(f"resolution time {resolve} s is negative")
    exponent = resolve / tau - math.log(window * f_clock * f_data)
    return math.exp(exponent) if exponent < 700 else math.inf
