# Linear loop model tests

import numpy as np
import pytest

from model import loop as linear


def plan():
    return linear.Loop(17.5e-6, 2.5e9, 12)


def test_step_error_starts_at_the_step_and_decays():
    print("phase step of 100 ps")
    t = np.linspace(0, 1e-6, 5001)
    error = linear.phase_step_error(plan(), 100e-12, t)
    assert error[0] == pytest.approx(100e-12, rel=1e-3)
    assert abs(error[-1]) < 1e-12


def test_fast_oscillator_pulls_the_divided_edge_early():
    print("frequency offset of +1 % and -1 %")
    t = np.linspace(0, 100e-9, 1001)
    fast = linear.phase_step_error(plan(), 0.0, t, drift=0.01)
    slow = linear.phase_step_error(plan(), 0.0, t, drift=-0.01)
    assert fast.min() < -50e-12 and fast.max() <= 1e-15
    assert slow.max() > 50e-12
    assert np.allclose(fast, -slow)


def test_late_edge_with_a_fast_oscillator_crosses_zero_first():
    print("100 ps late start with the oscillator 2 % fast and 2 % slow")
    t = np.linspace(0, 40e-9, 401)
    against = linear.phase_step_error(plan(), 100e-12, t, drift=0.02)
    along = linear.phase_step_error(plan(), 100e-12, t, drift=-0.02)
    assert against[100] < 0 < 100e-12 < along[100]


def test_settling_fails_beyond_the_horizon():
    print("loop that does not settle inside the horizon")
    with pytest.raises(ValueError):
        linear.settling_time(plan(), 100e-12, 0.05, window=1e-15, horizon=50e-9)
