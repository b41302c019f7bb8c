# Divider measurements

import numpy as np

from peafly.measure import MeasureError


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError("edge list is not one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edge list holds NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    return edges


def window(edges, start, stop):
    """Edges from start up to stop."""
    edges = _edges(edges)
    if stop <= start:
        raise MeasureError(f"empty window from {start:.4g} s to {stop:.4g} s")
    return edges[(edges >= start) & (edges < stop)]


def count_errors(fb_edges, vco_period, ratio, periods=3, tolerance=0.25):
    """fb periods that are not ratio VCO periods, plus each of the expected periods that is missing.

    Every interval between consecutive fb edges is judged against ratio * vco_period within
    tolerance * vco_period.
    """
    if vco_period <= 0 or ratio < 1 or periods < 1:
        raise MeasureError("VCO period, ratio and period count must be positive")
    fb_edges = _edges(fb_edges)
    found = np.diff(fb_edges)
    wrong = np.abs(found - ratio * vco_period) > tolerance * vco_period
    return int(np.count_nonzero(wrong)) + max(0, periods - found.size)


def first_edge_errors(fb_edges):
    """Errors of a restart window that must hold exactly one fb edge: a missing edge or
    every extra one counts."""
    fb_edges = _edges(fb_edges)
    return abs(fb_edges.size - 1)


def first_period(fb_edges, release, compare, vco_period):
    """First fb edge after a release edge, as its offset from the compared reference edge and
    the time from the release edge in VCO periods; None when no fb edge follows the release."""
    fb_edges = _edges(fb_edges)
    if not np.all(np.isfinite([release, compare, vco_period])):
        raise MeasureError("release, compared edge or VCO period is not finite")
    if compare <= release or vco_period <= 0:
        raise MeasureError("compared edge must follow the release edge, VCO period must be positive")
    after = fb_edges[fb_edges > release]
    if after.size == 0:
        return None
    return float(after[0] - compare), float((after[0] - release) / vco_period)


def restart_miss(found, ratio, limit):
    """1 when the first period after a restart misses, else 0: no fb edge, an fb edge farther
    than limit from its reference edge, or a first period that does not round to ratio."""
    if ratio < 1 or not limit > 0:
        raise MeasureError("ratio and limit must be positive")
    if found is None:
        return 1
    edge, cycles = found
    if not np.all(np.isfinite([edge, cycles])):
        raise MeasureError("first period holds NaN")
    return int(abs(edge) > limit or round(cycles) != ratio)


# Selected phase for each pattern of the sampled phases (s0, s1, s2, s3). The pattern is a
# thermometer code, and the divider clocks on the phase just before the first one still low,
# which is the last phase to rise before the sampling instant.
PHASE_OF_PATTERN = {
    (0, 0, 0, 0): 7, (1, 0, 0, 0): 0, (1, 1, 0, 0): 1, (1, 1, 1, 0): 2,
    (1, 1, 1, 1): 3, (0, 1, 1, 1): 4, (0, 0, 1, 1): 5, (0, 0, 0, 1): 6,
}


def selected_phase(samples, vdd):
    """Phase that clocks the counter, from the sampler voltages s0 to s3."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (4,) or not np.all(np.isfinite(samples)):
        raise MeasureError("need four finite sampler voltages")
    if np.any((samples > 0.2 * vdd) & (samples < 0.8 * vdd)):
        raise MeasureError(f"sampler voltage between levels: {np.round(samples, 3)}")
    pattern = tuple(int(v > vdd / 2) for v in samples)
    if pattern not in PHASE_OF_PATTERN:
        raise MeasureError(f"sampled phases {pattern} are not a thermometer code")
    return PHASE_OF_PATTERN[pattern]


def fixed_delay(fb_edge, phase_edges, vco_period):
    """Delay from the last edge of the clocking phase to an fb edge of a settled count."""
    phase_edges = _edges(phase_edges)
    before = phase_edges[phase_edges < fb_edge]
    if before.size == 0:
        raise MeasureError("no phase edge before the fb edge")
    delay = fb_edge - before[-1]
    if not 0 < delay < vco_period:
        raise MeasureError(f"clock-to-fb delay {delay:.4g} s outside one VCO period")
    return delay


def restart_error(fb_first, ref_next, delay):
    """First fb edge after a restart, less the next reference edge and the fixed delay."""
    if not np.all(np.isfinite([fb_first, ref_next, delay])):
        raise MeasureError("restart times hold NaN")
    return fb_first - ref_next - delay


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN")
    return float(values[np.argmax(np.abs(values))])


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("fewer than two values for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN")
    return float(values.max() - values.min())


def ratio_of_periods(edges, vco_period, cycles=2):
    """Mean period of a clock in VCO periods, from at least `cycles` whole periods."""
    edges = _edges(edges)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} edges, need {cycles + 1}")
    if vco_period <= 0:
        raise MeasureError("VCO period must be positive")
    return (edges[-1] - edges[0]) / (edges.size - 1) / vco_period
