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
