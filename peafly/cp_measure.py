# Charge pump and PFD measures

import numpy as np
from scipy import optimize

from peafly.measure import MeasureError, _checked, crossings

UNIT_CURRENT = 2.5e-6


def window_mean(t, v, start, stop, min_samples=3):
    """Mean of v over start..stop, which must lie inside the run."""
    t, v = _checked(t, v)
    if not start < stop:
        raise MeasureError(f"empty window {start:.4g}..{stop:.4g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < min_samples:
        raise MeasureError(f"fewer than {min_samples} samples in {start:.4g}..{stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def pump_currents(t, i_source, windows):
    """UP and DN currents from the current of the source that forces vctrl.

    i_source follows the SPICE sign (positive when the pump pushes current into vctrl).
    windows holds (start, stop, direction, vctrl) with direction "up" or "dn". Returns
    {vctrl: {"up": sink current, "dn": source current}}, both positive for a working pump.
    """
    out = {}
    for start, stop, direction, vctrl in windows:
        mean = window_mean(t, i_source, start, stop)
        if direction == "up":
            current = -mean
        elif direction == "dn":
            current = mean
        else:
            raise MeasureError(f"unknown direction {direction!r}")
        if current <= 0:
            raise MeasureError(f"{direction} current has the wrong sign at vctrl {vctrl:.3f} V")
        out.setdefault(round(float(vctrl), 6), {})[direction] = current
    for vctrl, pair in out.items():
        if set(pair) != {"up", "dn"}:
            raise MeasureError(f"vctrl {vctrl:.3f} V lacks an UP or DN window")
    return out


def mismatch(table):
    """Largest |Iup - Idn| over the mean of the two, across every code and vctrl.

    table maps code -> {vctrl: {"up": Iup, "dn": Idn}}. Returns (ratio, code, vctrl)."""
    worst = None
    for code, points in table.items():
        if not points:
            raise MeasureError(f"code {code} has no points")
        for vctrl, pair in points.items():
            iup, idn = pair["up"], pair["dn"]
            if not (np.isfinite(iup) and np.isfinite(idn)) or iup <= 0 or idn <= 0:
                raise MeasureError(f"bad currents at code {code}, vctrl {vctrl}")
            ratio = abs(iup - idn) / (0.5 * (iup + idn))
            if worst is None or ratio > worst[0]:
                worst = (ratio, code, vctrl)
    if worst is None:
        raise MeasureError("no codes")
    return worst


def mid_current(points, vctrl):
    """Mean of Iup and Idn at the point nearest vctrl."""
    if not points:
        raise MeasureError("no points")
    nearest = min(points, key=lambda v: abs(v - vctrl))
    pair = points[nearest]
    return 0.5 * (pair["up"] + pair["dn"])


def current_at(points, vctrl):
    """Mean of the UP and DN currents at vctrl, interpolated between the measured levels."""
    levels = sorted(points)
    if not levels[0] <= vctrl <= levels[-1]:
        raise MeasureError(f"vctrl {vctrl:.3f} V lies outside the measured levels")
    currents = [0.5 * (points[v]["up"] + points[v]["dn"]) for v in levels]
    return float(np.interp(vctrl, levels, currents))


def check_code_current(current, code, low=0.5, high=2.0):
    """Fail when a code's current is far from code * 2.5 uA (a dead leg or a wrong weight)."""
    nominal = code * UNIT_CURRENT
    if not low * nominal <= current <= high * nominal:
        raise MeasureError(f"code {code} gives {current * 1e6:.3g} uA against {nominal * 1e6:.3g} uA")
    return current


def overlaps(t, up, dn, level, after=0.0):
    """Widths of the intervals in which UP and DN are both above level, after a time."""
    t, up = _checked(t, up)
    t, dn = _checked(t, dn)
    events = []
    for name, v in (("up", up), ("dn", dn)):
        for x in crossings(t, v, level, "rise"):
            events.append((x, name, 1))
        for x in crossings(t, v, level, "fall"):
            events.append((x, name, 0))
    events.sort()
    state = {"up": up[0] >= level, "dn": dn[0] >= level}
    widths = []
    start = t[0] if all(state.values()) else None
    for x, name, high in events:
        state[name] = bool(high)
        both = state["up"] and state["dn"]
        if both and start is None:
            start = x
        elif not both and start is not None:
            if start >= after:
                widths.append(x - start)
            start = None
    if start is not None:
        raise MeasureError("UP and DN are both high at the end of the run")
    return widths


def lone_pulse(t, v, level, after):
    """Width of the first pulse of v that rises after a time."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasureError("no rising edge after the start time")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise MeasureError("the pulse never falls")
    return float(later[0] - rises[0])


def charges(t, i_source, windows):
    """Charge that the pump puts into vctrl in each (start, stop) window, from the current of
    the source that holds vctrl (SPICE sign, positive into the source)."""
    return np.array([window_mean(t, i_source, start, stop) * (stop - start)
                     for start, stop in windows])


def pulse_gain(offsets, charge):
    """Pump gain against the PFD's phase error, from the charge of one compared edge at each
    fb - ref offset. Returns (gain in A, offset in s at which the charge is zero).

    A late fb (positive offset) gives UP, which takes charge out of vctrl, so the charge must
    fall with the offset; the gain is that slope with its sign turned."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charge, dtype=float)
    if x.shape != q.shape or x.ndim != 1:
        raise MeasureError("offsets and charges differ in shape")
    if x.size < 3 or np.ptp(x) <= 0:
        raise MeasureError("fewer than three distinct offsets")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("offset or charge holds NaN")
    slope, intercept = np.polyfit(x, q, 1)
    if slope >= 0:
        raise MeasureError("pump charge does not fall with the fb offset")
    return float(-slope), float(-intercept / slope)


def filter_values(freq, z):
    """R, C1 and C2 of a series RC with a shunt capacitor, from its impedance over frequency.

    The admittance j w C2 + j w C1 / (1 + j w R C1) is fitted in relative terms, and a fit
    that leaves more than 0.1 % fails, because then the filter is not of that form."""
    f = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.shape != z.shape or f.size < 6:
        raise MeasureError("fewer than six impedance points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(f <= 0):
        raise MeasureError("impedance holds NaN or a frequency that is not positive")
    w = 2 * np.pi * f
    y = 1 / z
    low, high = np.argmin(w), np.argmax(w)
    c_total = y[low].imag / w[low]
    c2 = y[high].imag / w[high]
    r = 1 / y[high].real if y[high].real > 0 else 0.0
    if not (c_total > c2 > 0 and r > 0):
        raise MeasureError("impedance is not that of a series RC with a shunt capacitor")

    def model(p):
        r, c1, c2 = np.exp(p)
        return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)

    def residue(p):
        d = (model(p) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])

    fit = optimize.least_squares(residue, np.log([r, c_total - c2, c2]), xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residue(fit.x))) > 1e-3:
        raise MeasureError("impedance is not that of a series RC with a shunt capacitor")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)
