# Sampler regeneration measure tests

import math

import numpy as np
import pytest

from peafly import sampler_measure as sm
from peafly.measure import MeasureError

VDD = 0.665
TAU = 3e-12
WINDOW = 20e-12
CLOCK = 100e-12


def offsets():
    return 10.0 ** -np.arange(14, 20)


def resolution_times(tau=TAU, window=WINDOW, ripple=0.0):
    """t_r = -tau ln(2|dt| / T0), with an alternating ripple in seconds."""
    dt = offsets()
    signs = (-1.0) ** np.arange(dt.size)
    return -tau * np.log(2 * dt / window) + ripple * signs


def clock(t):
    return np.clip((t - CLOCK) / 15e-12 + 0.5, 0, 1) * VDD


def pair(seed, tau=TAU, level=0.3):
    """Outputs that hang at level and part as seed exp(t/tau) after the clock edge, each on
    its own time grid."""
    runs = []
    for sign, t in ((1, np.linspace(0, 400e-12, 4001)), (-1, np.linspace(0, 400e-12, 3301))):
        q = level + sign * seed * np.exp(np.maximum(t - CLOCK, 0) / tau)
        runs.append((t, clock(t), np.clip(q, 0, VDD)))
    return runs


def test_fit_returns_a_known_tau_and_window():
    print("fitting resolution times of a known tau and window")
    tau, window = sm.fit_regeneration(offsets(), resolution_times(ripple=0.03e-12))
    assert tau == pytest.approx(TAU, rel=0.02)
    assert window == pytest.approx(WINDOW, rel=0.02)


def test_fit_tells_a_doubled_tau_apart():
    print("fitting resolution times of twice the tau")
    tau, window = sm.fit_regeneration(offsets(), resolution_times(tau=2 * TAU))
    assert tau == pytest.approx(2 * TAU, rel=0.02)
    assert window == pytest.approx(WINDOW, rel=0.02)


def test_fit_takes_the_points_in_either_order():
    print("fitting the points in both orders")
    forward = sm.fit_regeneration(offsets(), resolution_times())
    backward = sm.fit_regeneration(offsets()[::-1], resolution_times()[::-1])
    assert forward == pytest.approx(backward)


def test_fit_fails_when_time_falls_with_the_offset():
    print("checking that a falling resolution time fails")
    with pytest.raises(MeasureError):
        sm.fit_regeneration(offsets(), resolution_times()[::-1])
    times = resolution_times()
    times[3] = times[2] - 1e-12
    with pytest.raises(MeasureError):
        sm.fit_regeneration(offsets(), times)


def test_fit_fails_on_a_point_off_the_line():
    print("checking that a point off the line fails")
    times = resolution_times()
    times[-1] = times[-2] + 0.3 * TAU * math.log(10)
    with pytest.raises(MeasureError):
        sm.fit_regeneration(offsets(), times)


@pytest.mark.parametrize("dt, times", [
    (offsets()[:2], resolution_times()[:2]),
    (offsets()[:5], resolution_times()),
    (np.append(offsets()[:-1], np.nan), resolution_times()),
    (np.append(offsets()[:-1], 0.0), resolution_times()),
    (np.append(offsets()[:-1], offsets()[-2]), resolution_times()),
])
def test_fit_fails_on_missing_or_garbled_points(dt, times):
    print("checking that missing or garbled points fail")
    with pytest.raises(MeasureError):
        sm.fit_regeneration(dt, times)


def test_mtbf_of_a_known_case():
    print("checking the MTBF of a known case")
    # exp(125/2.5) / (10 ps * 2 GHz * 1e4 /s) = 2.59e19 s
    seconds = sm.mtbf(2.5e-12, 10e-12, 125e-12, 2e9, 1e4)
    assert seconds == pytest.approx(math.exp(50) / 200, rel=1e-9)
    assert sm.mtbf(2.5e-12, 20e-12, 125e-12, 2e9, 1e4) == pytest.approx(seconds / 2, rel=1e-9)
    with pytest.raises(MeasureError):
        sm.mtbf(0.0, 10e-12, 125e-12, 2e9, 1e4)


def test_resolution_time_of_parting_outputs():
    print("timing a pair of outputs that part exponentially")
    # 2 seed exp(t/tau) reaches vdd/2 at tau ln(vdd / (4 seed)) after the clock edge
    seed = 1e-6
    early, late = pair(seed)
    expected = TAU * math.log(VDD / (4 * seed))
    assert sm.resolution_time(early, late, VDD) == pytest.approx(expected, abs=0.1e-12)
    early, late = pair(seed, tau=2 * TAU)
    assert sm.resolution_time(early, late, VDD) == pytest.approx(2 * expected, abs=0.2e-12)


def test_resolution_time_fails_on_swapped_runs():
    print("checking that swapped runs fail")
    early, late = pair(1e-6)
    with pytest.raises(MeasureError):
        sm.resolution_time(late, early, VDD)


def test_resolution_time_fails_on_a_run_left_hanging():
    print("checking that a hanging output fails")
    early, late = pair(1e-6)
    t, ck, q = late
    with pytest.raises(MeasureError):
        sm.resolution_time(early, (t, ck, np.full_like(q, 0.3)), VDD)


def test_resolution_time_needs_one_rising_clock_edge():
    print("checking that a falling or missing clock edge fails")
    early, late = pair(1e-6)
    t, ck, q = early
    with pytest.raises(MeasureError):
        sm.resolution_time((t, VDD - ck, q), late, VDD)
    with pytest.raises(MeasureError):
        sm.resolution_time((t, np.zeros_like(ck), q), late, VDD)


def test_final_level():
    print("reading final levels")
    assert sm.final_level([0.0, 0.3, 0.66], VDD) == 1
    assert sm.final_level([0.66, 0.3, 0.01], VDD) == 0
    for garbled in ([0.0, 0.33], [], [0.0, np.nan]):
        with pytest.raises(MeasureError):
            sm.final_level(garbled, VDD)


def test_bisection_closes_on_the_boundary():
    print("bisecting to a known boundary")
    boundary = -1.8309514e-12
    calls = []

    def captures(offset):
        calls.append(offset)
        return offset < boundary

    early, late = sm.bisect(captures, -40e-12, 40e-12, 40)
    assert early < boundary <= late
    assert late - early == pytest.approx(80e-12 / 2 ** 40)
    assert len(calls) == 42


def test_bisection_fails_on_a_bracket_that_holds_no_boundary():
    print("checking that a bracket without a boundary fails")
    with pytest.raises(MeasureError):
        sm.bisect(lambda offset: offset > 0, -40e-12, 40e-12, 10)
    with pytest.raises(MeasureError):
        sm.bisect(lambda offset: True, -40e-12, 40e-12, 10)
    with pytest.raises(MeasureError):
        sm.bisect(lambda offset: offset < 0, 40e-12, -40e-12, 10)
