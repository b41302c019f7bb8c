# Measurement tests

import numpy as np
import pytest

from peafly import measure as m


def square(period, high, n, t0=0.0, rise=5e-12, step=0.5e-12):
    """A trapezoid clock with known edges: 0.7 V swing, rising at t0 + k*period."""
    t = np.arange(0, n * period + t0, step)
    phase = np.mod(t - t0, period)
    v = np.clip(phase / rise, 0, 1) - np.clip((phase - high) / rise, 0, 1)
    v[t < t0] = 0
    return t, 0.7 * v


def test_crossings_find_midpoints_of_known_edges():
    t, v = square(250e-12, 100e-12, 8, t0=20e-12)
    rises = m.crossings(t, v, 0.35, "rise")
    falls = m.crossings(t, v, 0.35, "fall")
    assert np.allclose(rises[:3], 20e-12 + 2.5e-12 + np.arange(3) * 250e-12, atol=0.05e-12)
    assert np.allclose(falls[:3], 20e-12 + 102.5e-12 + np.arange(3) * 250e-12, atol=0.05e-12)


def test_frequency_is_not_doubled_or_halved():
    t, v = square(250e-12, 125e-12, 20)
    assert m.frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-4)


def test_duty_cycles_and_table():
    t, v = square(500e-12, 62.5e-12, 6)
    rises = m.crossings(t, v, 0.35, "rise")
    falls = m.crossings(t, v, 0.35, "fall")
    duty = m.duty_cycles(rises, falls)
    assert np.allclose(duty, 0.125, atol=1e-4)
    assert m.duty_table(16, 7) == pytest.approx(1 / 16)
    assert m.duty_table(16, 0) == pytest.approx(0.5)
    assert m.duty_table(17, 0) == pytest.approx(8 / 17)
    with pytest.raises(m.MeasureError):
        m.duty_table(16, 8)


def test_duty_fails_on_a_swapped_edge_list():
    t, v = square(500e-12, 100e-12, 6)
    rises = m.crossings(t, v, 0.35, "rise")
    falls = m.crossings(t, v, 0.35, "fall")
    swapped = m.duty_cycles(falls, rises)
    assert np.allclose(swapped, 0.8, atol=1e-3)


def test_phase_error_sign():
    ref = np.arange(10) * 4e-9
    late = ref + 30e-12
    early = ref - 12e-12
    assert np.allclose(m.phase_errors(ref, late), 30e-12)
    assert np.allclose(m.phase_errors(ref, early), -12e-12)


def test_locked_cycles_counts_only_the_end():
    errors = np.array([100, 50, 10, -5, 30, 4, -3, 2, 1]) * 1e-12
    assert m.locked_cycles(errors) == 4
    assert m.locked_cycles(errors[::-1]) == 0
    assert m.locked_cycles(np.array([1e-12, 25e-12]), window=20e-12) == 0


def test_pulses_reject_two_rises_in_a_row():
    with pytest.raises(m.MeasureError):
        m.pulses([0.0, 1.0], [2.0])
    widths = m.pulses([0.0, 3.0], [1.0])
    assert widths == [(0.0, 1.0, 1), (1.0, 2.0, 0)]


def test_spur_of_known_modulation():
    f0, fref = 3e9, 250e6
    beta = 0.02
    # edge k where the phase 2*pi*f0*t + beta*sin(2*pi*fref*t) reaches 2*pi*k
    k = np.arange(3000)
    t = k / f0
    for _ in range(5):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * fref * t)) / f0
    assert m.spur_dbc(t, fref) == pytest.approx(20 * np.log10(beta / 2), abs=0.2)
    assert m.spur_dbc(k / f0, fref) < -150


def test_settle_cycles():
    old = np.arange(0, 10) * 500e-12
    new = old[-1] + np.cumsum([700e-12, 250e-12, 250e-12, 250e-12, 250e-12, 250e-12])
    rises = np.concatenate([old, new])
    assert m.settle_cycles(rises, old[-1] + 1e-12, 250e-12, 2e-12) == 1
    with pytest.raises(m.MeasureError):
        m.settle_cycles(rises, old[-1] + 1e-12, 500e-12, 2e-12)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, np.nan]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([]), np.array([])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(m.MeasureError):
        m.crossings(bad[0], bad[1], 0.35)


def test_missing_inputs_fail():
    with pytest.raises(m.MeasureError):
        m.phase_errors([], [1.0])
    with pytest.raises(m.MeasureError):
        m.locked_cycles([])
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1], [0, 1], 0.35, edge="up")


def test_correction_sign_in_both_directions():
    late = np.array([30, 20, 12, 7, 3]) * 1e-12
    assert m.correction_sign(late, -np.array([5, 3, 2, 1, 0.1]) * 1e-3) == (True, 4)
    assert m.correction_sign(-late, np.array([5, 3, 2, 1, 0.1]) * 1e-3) == (True, 4)
    assert m.correction_sign(late, np.array([5, 3, 2, 1, 0.1]) * 1e-3)[0] is False
    assert m.correction_sign(-late, -np.array([5, 3, 2, 1, 0.1]) * 1e-3)[0] is False
    mixed = np.array([-19, -9, 6, 8, 2]) * 1e-12
    assert m.correction_sign(mixed, np.array([1, 1, -1, -1, 1]) * 1e-3) == (True, 4)
    with pytest.raises(m.MeasureError):
        m.correction_sign([1e-12, 2e-12, 30e-12], [1e-3, 1e-3, -1e-3])
    with pytest.raises(m.MeasureError):
        m.correction_sign([30e-12, np.nan, 30e-12, 30e-12], [-1e-3] * 4)
    with pytest.raises(m.MeasureError):
        m.correction_sign([30e-12] * 4, [-1e-3] * 3)


def test_step_agreement_of_known_responses():
    print("step agreement against a model 5.5 ps off at one edge")
    model = np.array([-55, -50, -40, -28, -15, -5]) * 1e-12
    errors = np.concatenate([[4e-12, 6e-12, 5e-12], model + 5e-12])
    assert m.step_agreement(errors, model, 55e-12, 3) == pytest.approx(0, abs=1e-9)
    off = errors.copy()
    off[6] += 5.5e-12
    assert m.step_agreement(off, model, 55e-12, 3) == pytest.approx(0.1)
    low = errors.copy()
    low[7] -= 11e-12
    assert m.step_agreement(low, model, 55e-12, 3) == pytest.approx(0.2)
    assert m.step_agreement(errors, -model, 55e-12, 3) == pytest.approx(2.0)


def test_step_agreement_rejects_bad_input():
    model = np.array([-55, -50, -40]) * 1e-12
    errors = np.array([1, 2, 3, -50, -45, -35]) * 1e-12
    with pytest.raises(m.MeasureError):
        m.step_agreement(errors, model[:2], 55e-12, 3)
    with pytest.raises(m.MeasureError):
        m.step_agreement(errors, model, 55e-12, 0)
    with pytest.raises(m.MeasureError):
        m.step_agreement(errors, model, 0.0, 3)
    with pytest.raises(m.MeasureError):
        m.step_agreement(np.append(errors[:-1], np.nan), model, 55e-12, 3)
