# Power bench window tests

import numpy as np
import pytest

from benches import power
from peafly.measure import MeasureError


def test_period_across_the_window_start():
    print("a long first period, then 0.5 ns periods")
    edges = [0.67e-9, 1.645e-9, 2.146e-9, 2.646e-9]
    assert power.period_across(edges, 1.7e-9) == pytest.approx(0.501e-9)
    assert power.period_across(edges, 1.2e-9) == pytest.approx(0.975e-9)
    assert power.period_across(edges, 1.645e-9) == pytest.approx(0.501e-9)


def test_period_across_needs_an_edge_on_each_side():
    print("window start before the first edge and after the last")
    with pytest.raises(MeasureError):
        power.period_across([1e-9, 2e-9], 0.5e-9)
    with pytest.raises(MeasureError):
        power.period_across([1e-9, 2e-9], 2.5e-9)
    with pytest.raises(MeasureError):
        power.period_across([], 1e-9)


def fb_wave(rises, stop=4.8e-9, vdd=0.7):
    """fb high for 1 ns after each rise, with 10 ps ramps, sampled every picosecond."""
    time = np.arange(0.0, stop, 1e-12)
    level = np.zeros_like(time)
    for at in rises:
        level = np.maximum(level, np.clip((time - at) / 10e-12, 0, 1) * np.clip((at + 1e-9 - time) / 10e-12, 0, 1))
    return time, vdd * level


def test_first_offset_gives_late_and_early_edges():
    print("fb 73 ps late and 12 ps early against the second reference edge")
    refs = [0.5e-9, 4.5e-9]
    for offset in (73e-12, -12e-12):
        time, wave = fb_wave([0.0, refs[1] + offset - 5e-12])
        assert power.first_offset(time, wave, 0.35, refs) == pytest.approx(offset, abs=0.5e-12)


def test_first_offset_needs_an_edge_near_the_reference():
    print("no divided edge after the restart, and one a third of a period off")
    refs = [0.5e-9, 4.5e-9]
    time, wave = fb_wave([0.0])
    with pytest.raises(MeasureError, match="no divided edge"):
        power.first_offset(time, wave, 0.35, refs)
    time, wave = fb_wave([0.0, refs[1] - 1.4e-9])
    with pytest.raises(MeasureError, match="from the reference"):
        power.first_offset(time, wave, 0.35, refs)
