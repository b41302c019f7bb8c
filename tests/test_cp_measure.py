# Charge pump measure tests

import numpy as np
import pytest

from peafly import cp_measure as cm
from peafly.measure import MeasureError


def staircase(values, step=10e-9, dt=0.1e-9):
    """Piecewise-constant current, one value per step of time."""
    t = np.arange(0, len(values) * step + dt / 2, dt)
    index = np.minimum((t // step).astype(int), len(values) - 1)
    return t, np.asarray(values, dtype=float)[index]


def windows_for(levels, step=10e-9):
    out = []
    for k, v in enumerate(levels):
        out.append(((2 * k + 0.5) * step, (2 * k + 0.9) * step, "up", v))
        out.append(((2 * k + 1.5) * step, (2 * k + 1.9) * step, "dn", v))
    return out


def test_window_mean_of_a_known_level():
    t, i = staircase([1e-6, 3e-6])
    assert cm.window_mean(t, i, 12e-9, 18e-9) == pytest.approx(3e-6)
    with pytest.raises(MeasureError):
        cm.window_mean(t, i, 15e-9, 30e-9)
    with pytest.raises(MeasureError):
        cm.window_mean(t, i, 5e-9, 5e-9)


def test_pump_currents_take_the_sign_of_the_source():
    # UP sinks 20 uA (source current -20 uA), DN sources 19 uA
    t, i = staircase([-20e-6, 19e-6, -21e-6, 20e-6])
    table = cm.pump_currents(t, i, windows_for([0.2, 0.4]))
    assert table[0.2]["up"] == pytest.approx(20e-6)
    assert table[0.2]["dn"] == pytest.approx(19e-6)
    assert table[0.4]["up"] == pytest.approx(21e-6)


def test_pump_currents_fail_on_a_swapped_sign():
    t, i = staircase([20e-6, -19e-6])
    with pytest.raises(MeasureError):
        cm.pump_currents(t, i, windows_for([0.2]))


def test_pump_currents_fail_on_a_missing_direction():
    t, i = staircase([-20e-6, 19e-6])
    with pytest.raises(MeasureError):
        cm.pump_currents(t, i, windows_for([0.2])[:1])


def test_mismatch_finds_the_worst_in_either_order():
    good = {0.2: {"up": 10e-6, "dn": 10.1e-6}}
    bad = {0.5: {"up": 9e-6, "dn": 11e-6}}
    for table in ({1: good, 31: bad}, {31: bad, 1: good}):
        ratio, code, vctrl = cm.mismatch(table)
        assert ratio == pytest.approx(0.2)
        assert (code, vctrl) == (31, 0.5)
    swapped = {1: {0.5: {"up": 11e-6, "dn": 9e-6}}}
    assert cm.mismatch(swapped)[0] == pytest.approx(0.2)


def test_mismatch_is_not_doubled_or_halved():
    ratio, _, _ = cm.mismatch({8: {0.3: {"up": 20e-6, "dn": 21e-6}}})
    assert ratio == pytest.approx(1 / 20.5)


def test_mismatch_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        cm.mismatch({})
    with pytest.raises(MeasureError):
        cm.mismatch({1: {0.3: {"up": float("nan"), "dn": 2.5e-6}}})
    with pytest.raises(MeasureError):
        cm.mismatch({1: {0.3: {"up": -2.5e-6, "dn": 2.5e-6}}})


def test_mid_current_and_code_check():
    points = {0.15: {"up": 1e-6, "dn": 1e-6}, 0.35: {"up": 2.4e-6, "dn": 2.6e-6}}
    assert cm.mid_current(points, 0.34) == pytest.approx(2.5e-6)
    assert cm.check_code_current(77e-6, 31) == pytest.approx(77e-6)
    with pytest.raises(MeasureError):
        cm.check_code_current(2.5e-6, 31)
    with pytest.raises(MeasureError):
        cm.check_code_current(5.5e-6, 1)


def pulse(t, rise, fall, edge=5e-12, vdd=0.7):
    return vdd * (np.clip((t - rise) / edge, 0, 1) - np.clip((t - fall) / edge, 0, 1))


def test_overlap_of_known_pulses():
    t = np.arange(0, 1e-9, 0.5e-12)
    up = pulse(t, 100e-12, 200e-12) + pulse(t, 600e-12, 650e-12)
    dn = pulse(t, 160e-12, 200e-12) + pulse(t, 600e-12, 640e-12)
    widths = cm.overlaps(t, up, dn, 0.35)
    assert widths == pytest.approx([40e-12, 40e-12], abs=0.1e-12)
    assert cm.overlaps(t, dn, up, 0.35) == pytest.approx(widths, abs=0.1e-12)
    assert cm.overlaps(t, up, dn, 0.35, after=300e-12) == pytest.approx([40e-12], abs=0.1e-12)


def test_overlap_fails_when_the_pump_stays_on():
    t = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        cm.overlaps(t, pulse(t, 100e-12, 2e-9), pulse(t, 200e-12, 2e-9), 0.35)


def test_lone_pulse_width():
    t = np.arange(0, 1e-9, 0.5e-12)
    up = pulse(t, 100e-12, 150e-12) + pulse(t, 400e-12, 640e-12)
    assert cm.lone_pulse(t, up, 0.35, after=300e-12) == pytest.approx(240e-12, abs=0.1e-12)
    with pytest.raises(MeasureError):
        cm.lone_pulse(t, pulse(t, 400e-12, 2e-9), 0.35, after=300e-12)
    with pytest.raises(MeasureError):
        cm.lone_pulse(t, up, 0.35, after=700e-12)


def test_current_at_interpolates_between_levels():
    print("pump current between two measured levels")
    points = {0.2: {"up": 10e-6, "dn": 12e-6}, 0.4: {"up": 20e-6, "dn": 18e-6}}
    assert cm.current_at(points, 0.3) == pytest.approx(15e-6)
    assert cm.current_at(points, 0.2) == pytest.approx(11e-6)
    swapped = {0.4: points[0.4], 0.2: points[0.2]}
    assert cm.current_at(swapped, 0.35) == pytest.approx(17e-6)


def test_current_at_outside_the_levels_fails():
    print("pump current outside the measured levels")
    points = {0.2: {"up": 10e-6, "dn": 12e-6}, 0.4: {"up": 20e-6, "dn": 18e-6}}
    with pytest.raises(MeasureError):
        cm.current_at(points, 0.45)
    with pytest.raises(KeyError):
        cm.current_at({0.2: {"up": 1e-6}, 0.4: points[0.4]}, 0.3)



def test_pulse_gain_of_a_known_pump_in_both_orders():
    print("pump of 20 uA with a +3 ps offset")
    offsets = np.array([-40, -20, 0, 20, 40]) * 1e-12
    charge = -20e-6 * (offsets - 3e-12)
    for order in (slice(None), slice(None, None, -1)):
        gain, zero = cm.pulse_gain(offsets[order], charge[order])
        assert gain == pytest.approx(20e-6)
        assert zero == pytest.approx(3e-12)


def test_pulse_gain_rejects_a_wrong_sign_or_bad_input():
    offsets = np.array([-40, -20, 0, 20, 40]) * 1e-12
    with pytest.raises(MeasureError):
        cm.pulse_gain(offsets, 20e-6 * offsets)
    with pytest.raises(MeasureError):
        cm.pulse_gain(offsets[:2], offsets[:2])
    with pytest.raises(MeasureError):
        cm.pulse_gain(offsets, np.full(5, np.nan))


def test_charges_of_a_known_current():
    print("charge of 2 uA for 0.5 ns")
    t = np.linspace(0, 2e-9, 2001)
    i = np.where((t > 0.5e-9) & (t < 1e-9), 2e-6, 0.0)
    q = cm.charges(t, i, [(0.2e-9, 1.2e-9), (1.2e-9, 1.9e-9)])
    assert q[0] == pytest.approx(1e-15, rel=1e-2)
    assert abs(q[1]) < 1e-20
    with pytest.raises(MeasureError):
        cm.charges(t, i, [(1.5e-9, 2.5e-9)])


def impedance(freq, r, c1, c2):
    w = 2 * np.pi * freq
    return 1 / (1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1))


def test_filter_values_of_a_known_filter():
    print("filter of 21 kohm, 6 pF and 0.204 pF")
    freq = np.logspace(4, 10, 31)
    r, c1, c2 = cm.filter_values(freq, impedance(freq, 21e3, 6e-12, 0.204e-12))
    assert r == pytest.approx(21e3, rel=1e-4)
    assert c1 == pytest.approx(6e-12, rel=1e-4)
    assert c2 == pytest.approx(0.204e-12, rel=1e-4)


def test_filter_values_rejects_another_network():
    freq = np.logspace(4, 10, 31)
    w = 2 * np.pi * freq
    with pytest.raises(MeasureError):
        cm.filter_values(freq, 17.5e3 / (1 + 1j * w * 17.5e3 * 5e-12))
    with pytest.raises(MeasureError):
        cm.filter_values(freq[:3], impedance(freq[:3], 21e3, 6e-12, 0.2e-12))
    z = impedance(freq, 21e3, 6e-12, 0.2e-12)
    z[4] = np.nan
    with pytest.raises(MeasureError):
        cm.filter_values(freq, z)
