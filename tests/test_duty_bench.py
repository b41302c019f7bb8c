# Duty bench release timing

import numpy as np
import pytest

from benches import duty
from peafly.measure import MeasureError


def square(edges, stop, vdd=0.7, rise=5e-12):
    """Time and voltage of a clock that rises at each edge and falls 100 ps later."""
    time = np.arange(0.0, stop, 1e-12)
    wave = np.zeros_like(time)
    for edge in edges:
        wave += vdd * (np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - 100e-12) / rise, 0, 1))
    return time, wave


def test_release_lands_four_steps_after_the_first_ph3_edge_past_the_earliest():
    print("checking the release against known ph3 edges")
    step = 31.25e-12
    edges = [0.76e-9, 1.01e-9, 1.26e-9]
    time, ph3 = square(edges, 1.5e-9)
    release = duty.release_time(time, ph3, step, 0.35)

    # 0.76 ns + 4 steps is 0.885 ns, before the earliest release, so the next edge is taken
    assert release == pytest.approx(1.01e-9 + 2.5e-12 + 4 * step, abs=0.5e-12)


def test_release_fails_without_a_late_enough_ph3_edge():
    print("checking that a VCO run ending too early fails")
    time, ph3 = square([0.3e-9, 0.55e-9], 0.8e-9)
    with pytest.raises(MeasureError):
        duty.release_time(time, ph3, 31.25e-12, 0.35)


def step_up(at, stop, vdd=0.7, rise=5e-12):
    """A node that rises once, at the given time."""
    time = np.arange(0.0, stop, 1e-12)
    return time, vdd * np.clip((time - at) / rise, 0, 1)


def test_capture_takes_the_ph3_edge_before_the_synchroniser_rises():
    print("checking the ph3 edge that took the release")
    step = 31.25e-12
    ph3 = np.array([0.95e-9, 1.2e-9, 1.45e-9])

    # planned 4 steps before the 1.2 ns edge, and taken there
    time, sync = step_up(1.26e-9, 1.6e-9)
    assert duty.capture_edge(time, sync, ph3, 1.075e-9, step, 0.35) == pytest.approx(1.2e-9)

    # released half a step after the 1.2 ns edge, and still taken by it
    assert duty.capture_edge(time, sync, ph3, 1.215e-9, step, 0.35) == pytest.approx(1.2e-9)

    # taken one cycle later
    time, sync = step_up(1.51e-9, 1.6e-9)
    assert duty.capture_edge(time, sync, ph3, 1.215e-9, step, 0.35) == pytest.approx(1.45e-9)


def test_capture_fails_without_a_synchroniser_edge():
    step = 31.25e-12
    ph3 = np.array([0.95e-9, 1.2e-9, 1.45e-9])
    time = np.arange(0.0, 1.6e-9, 1e-12)
    with pytest.raises(MeasureError):
        duty.capture_edge(time, np.zeros_like(time), ph3, 1.075e-9, step, 0.35)

    # a synchroniser edge with no ph3 edge in the cycle before it
    time, sync = step_up(1.26e-9, 1.6e-9)
    with pytest.raises(MeasureError):
        duty.capture_edge(time, sync, np.array([0.5e-9]), 1.075e-9, step, 0.35)
