# Linear loop

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

F_REF = 250e6
T_REF = 1 / F_REF


@dataclass
class Loop:
    icp: float          # pump current, A
    kvco: float         # oscillator gain magnitude, Hz/V
    n: int              # divide ratio
    r: float = 17.5e3   # filter resistor, ohm
    c1: float = 5.0e-12
    c2: float = 0.17e-12
    tref: float = T_REF


def impedance(s, loop):
    c = loop.c1 + loop.c2
    return (1 + s * loop.r * loop.c1) / (s * c * (1 + s * loop.r * loop.c1 * loop.c2 / c))


def open_loop(s, loop):
    """L(s) = Icp/(2 pi) Z(s) Kvco/(s N) exp(-s Tref/2), with Kvco in rad/s/V."""
    kvco = 2 * np.pi * loop.kvco
    return loop.icp / (2 * np.pi) * impedance(s, loop) * kvco / (s * loop.n) * np.exp(-s * loop.tref / 2)


def bandwidth(loop):
    """Unity-gain frequency of the open loop, Hz."""
    gain = lambda f: abs(open_loop(2j * np.pi * f, loop)) - 1
    return optimize.brentq(gain, 1e4, 1e9)


def phase_margin(loop):
    f = bandwidth(loop)
    return 180 + np.degrees(np.angle(open_loop(2j * np.pi * f, loop)))


def icp_for_bandwidth(kvco, n, bw, r=17.5e3, c1=5.0e-12, c2=0.17e-12):
    """Pump current that puts the unity-gain frequency at bw."""
    target = lambda icp: bandwidth(Loop(icp, kvco, n, r, c1, c2)) - bw
    return optimize.brentq(target, 1e-7, 1e-2)


def _error_system(loop):
    """Phase error over reference phase, 1/(1 + L), with a first-order Pade delay."""
    kvco = 2 * np.pi * loop.kvco
    c = loop.c1 + loop.c2
    tau_z = loop.r * loop.c1
    tau_p = loop.r * loop.c1 * loop.c2 / c
    gain = loop.icp / (2 * np.pi) * kvco / (loop.n * c)
    d = loop.tref / 2
    # L = gain (1 + s tau_z) (1 - s d/2) / (s^2 (1 + s tau_p) (1 + s d/2))
    num_l = gain * np.polymul([tau_z, 1], [-d / 2, 1])
    den_l = np.polymul([1, 0, 0], np.polymul([tau_p, 1], [d / 2, 1]))
    return signal.lti(den_l, np.polyadd(den_l, num_l))


def phase_step_error(loop, step, t, drift=0.0):
    """Phase error, in seconds and positive with the divided edge late, after the divided
    edge starts step seconds late, with the oscillator starting off frequency by a relative
    amount drift (positive when fast, so its edges slide earlier by drift*t)."""
    _, y, _ = signal.lsim(_error_system(loop), U=step - drift * t, T=t)
    return y


def settling_time(loop, step=100e-12, drift=0.0, window=20e-12, horizon=2e-6):
    """Time after which the error of a phase step, and a frequency offset, stays inside the window."""
    t = np.linspace(0, horizon, 20001)
    err = phase_step_error(loop, step, t, drift)
    outside = np.nonzero(np.abs(err) > window)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise ValueError("the loop does not settle inside the horizon")
    return t[outside[-1] + 1]
