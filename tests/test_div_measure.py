# Divider measurement tests

import numpy as np
import pytest

from peafly import div_measure as d
from peafly.measure import MeasureError

T = 227e-12


def fb_train(ratio, count, start=1e-9, jitter=()):
    edges = start + np.arange(count) * ratio * T
    for index, shift in jitter:
        edges[index] += shift
    return edges


def test_good_count_has_no_errors():
    for ratio in range(8, 17):
        assert d.count_errors(fb_train(ratio, 4), T, ratio) == 0


def test_one_extra_cycle_is_caught():
    edges = fb_train(9, 4)
    edges[2:] += T
    assert d.count_errors(edges, T, 9) == 1
    assert d.count_errors(fb_train(9, 4), T, 10) == 3


def test_half_and_double_ratio_are_errors():
    assert d.count_errors(fb_train(8, 4), T, 16) == 3
    assert d.count_errors(fb_train(16, 4), T, 8) == 3


def test_missing_edges_count_as_errors():
    assert d.count_errors([], T, 12) == 3
    assert d.count_errors([1e-9], T, 12) == 3
    assert d.count_errors(fb_train(12, 3), T, 12) == 1


def test_runt_edge_is_an_error():
    edges = np.sort(np.append(fb_train(8, 4), 1e-9 + 3 * T))
    assert d.count_errors(edges, T, 8) == 2


def test_tolerance_is_a_quarter_period():
    assert d.count_errors(fb_train(8, 4, jitter=[(1, 0.2 * T)]), T, 8) == 0
    assert d.count_errors(fb_train(8, 4, jitter=[(1, 0.3 * T)]), T, 8) == 2


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        d.count_errors([2e-9, 1e-9, 3e-9], T, 8)
    with pytest.raises(MeasureError):
        d.count_errors([1e-9, np.nan, 3e-9], T, 8)
    with pytest.raises(MeasureError):
        d.count_errors(fb_train(8, 4), 0, 8)


def test_window_keeps_edges_inside():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(d.window(edges, 2.0, 4.0)) == [2.0, 3.0]
    with pytest.raises(MeasureError):
        d.window(edges, 3.0, 3.0)


def test_selected_phase_is_the_last_to_rise():
    print("dv0 to dv3 sampled, the clocking phase is the one before the first low phase")
    vdd = 0.7
    assert d.selected_phase([0, 0, 0, 0], vdd) == 7
    assert d.selected_phase([vdd, 0, 0, 0], vdd) == 0
    assert d.selected_phase([vdd, vdd, vdd, 0], vdd) == 2
    assert d.selected_phase([vdd] * 4, vdd) == 3
    assert d.selected_phase([0, vdd, vdd, vdd], vdd) == 4
    assert d.selected_phase([0, 0, 0, vdd], vdd) == 6


def test_selected_phase_rejects_bubbles_and_mid_levels():
    with pytest.raises(MeasureError):
        d.selected_phase([0, 0.7, 0, 0], 0.7)
    with pytest.raises(MeasureError):
        d.selected_phase([0, 0.35, 0, 0], 0.7)
    with pytest.raises(MeasureError):
        d.selected_phase([0, 0, 0], 0.7)


def test_fixed_delay_uses_the_last_phase_edge():
    phase = 1e-9 + np.arange(10) * T
    assert d.fixed_delay(phase[6] + 35e-12, phase, T) == pytest.approx(35e-12)
    with pytest.raises(MeasureError):
        d.fixed_delay(phase[0] - 5e-12, phase, T)
    with pytest.raises(MeasureError):
        d.fixed_delay(phase[-1] + 2 * T, phase, T)


def test_restart_error_sign():
    assert d.restart_error(5.060e-9, 5.000e-9, 40e-12) == pytest.approx(20e-12)
    assert d.restart_error(5.030e-9, 5.000e-9, 40e-12) == pytest.approx(-10e-12)


def test_worst_keeps_sign_in_either_order():
    assert d.worst([3.0, -7.0, 5.0]) == -7.0
    assert d.worst([5.0, -7.0, 3.0][::-1]) == -7.0
    assert d.worst([2.0, 9.0]) == 9.0
    assert d.worst([9.0, 2.0]) == 9.0
    with pytest.raises(MeasureError):
        d.worst([])


def test_spread():
    assert d.spread([4.0, 1.0, 3.0]) == 3.0
    assert d.spread([1.0, 4.0]) == 3.0
    with pytest.raises(MeasureError):
        d.spread([1.0])


def test_ctlclk_ratio_is_not_halved_or_doubled():
    edges = 2e-9 + np.arange(4) * 32 * T
    assert d.ratio_of_periods(edges, T) == pytest.approx(32)
    assert d.ratio_of_periods(edges[::2], T, cycles=1) == pytest.approx(64)
    with pytest.raises(MeasureError):
        d.ratio_of_periods(edges[:2], T)


def test_first_edge_errors_counts_missing_and_extra_edges():
    print("restart windows with none, one and three fb edges")
    assert d.first_edge_errors([2.1e-9]) == 0
    assert d.first_edge_errors([]) == 1
    assert d.first_edge_errors([2.1e-9, 2.3e-9, 2.5e-9]) == 2
    with pytest.raises(MeasureError):
        d.first_edge_errors([2.3e-9, 2.1e-9])


def test_first_period_from_the_release_edge():
    print("first fb edge 20 ps after the compared edge, N = 12")
    release, compare = 10e-9, 10e-9 + 12 * T
    edges = [release - 3 * T, compare + 20e-12, compare + 20e-12 + 12 * T]
    edge, cycles = d.first_period(edges, release, compare, T)
    assert edge == pytest.approx(20e-12)
    assert cycles == pytest.approx(12 + 20e-12 / T)


def test_first_period_sign_and_cycle_short():
    print("an fb edge one VCO period early reads as a negative offset and N - 1 cycles")
    release, compare = 10e-9, 10e-9 + 16 * T
    edge, cycles = d.first_period([compare - T + 5e-12], release, compare, T)
    assert edge == pytest.approx(-T + 5e-12)
    assert round(cycles) == 15


def test_first_period_without_an_fb_edge():
    assert d.first_period([], 10e-9, 12e-9, T) is None
    assert d.first_period([9e-9], 10e-9, 12e-9, T) is None


def test_first_period_rejects_garbled_input():
    with pytest.raises(MeasureError):
        d.first_period([11e-9], 12e-9, 10e-9, T)
    with pytest.raises(MeasureError):
        d.first_period([11e-9], 10e-9, np.nan, T)
    with pytest.raises(MeasureError):
        d.first_period([11e-9, 10.5e-9], 10e-9, 12e-9, T)
    with pytest.raises(MeasureError):
        d.first_period([11e-9], 10e-9, 12e-9, 0)


def test_restart_miss_window_and_count():
    print("misses outside 70 ps, at a wrong cycle count and without an fb edge")
    limit = 70e-12
    assert d.restart_miss((40e-12, 8.2), 8, limit) == 0
    assert d.restart_miss((-60e-12, 7.9), 8, limit) == 0
    assert d.restart_miss((80e-12, 8.3), 8, limit) == 1
    assert d.restart_miss((-80e-12, 7.8), 8, limit) == 1
    assert d.restart_miss((10e-12, 7.4), 8, limit) == 1
    assert d.restart_miss((10e-12, 16.0), 8, limit) == 1
    assert d.restart_miss(None, 8, limit) == 1


def test_restart_miss_rejects_garbled_input():
    with pytest.raises(MeasureError):
        d.restart_miss((np.nan, 8.0), 8, 70e-12)
    with pytest.raises(MeasureError):
        d.restart_miss((10e-12, 8.0), 8, 0)
