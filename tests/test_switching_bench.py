# Switching bench measures

import numpy as np
import pytest

from benches import switching
from peafly.measure import MeasureError

STEP = 31.25e-12


def edges(periods, highs, start=1e-9):
    """Output rises and falls for the given periods and high times, in phase steps."""
    rises = start + np.concatenate([[0], np.cumsum(periods)]) * STEP
    falls = rises[:-1] + np.array(highs) * STEP
    return rises, falls


def test_heal_counts_the_wrong_periods_before_the_clock_holds():
    print("checking the count of wrong periods from a corrupted start")
    rises, falls = edges([16] * 6, [8] * 6)
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 0

    # an inverted first period and a short second one, then the right clock
    rises, falls = edges([16, 9, 16, 16, 16, 16], [12, 1, 8, 8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 2
    rises, falls = edges([16, 16, 9, 16, 16, 16], [8, 8, 1, 8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 3

    # four rises: a clean start, one wrong period, and two wrong ones that cannot show healing
    rises, falls = edges([16, 16, 16], [8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 0
    rises, falls = edges([12, 16, 16], [4, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 1
    rises, falls = edges([12, 12, 16], [4, 4, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == switching.NEVER

    # a clock that never settles, and a run too short to tell
    rises, falls = edges([16, 16, 16, 16, 16, 12], [8, 8, 8, 8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == switching.NEVER
    with pytest.raises(MeasureError):
        switching.heal_periods(rises[:3], falls[:3], rises[-1] + STEP, STEP)


def test_clock_at_16_needs_period_and_high_time():
    print("checking the release check")
    rises, falls = edges([16] * 4, [8] * 4)
    assert switching.clock_at_16(rises, falls, 0.0, rises[-1] + STEP, STEP)
    rises, falls = edges([16] * 4, [8, 8, 9, 8])
    assert not switching.clock_at_16(rises, falls, 0.0, rises[-1] + STEP, STEP)
    rises, falls = edges([16, 16, 32, 32], [8] * 4)
    assert not switching.clock_at_16(rises, falls, 0.0, rises[-1] + STEP, STEP)
    assert not switching.clock_at_16(rises, falls, rises[-2], rises[-1] + STEP, STEP)
