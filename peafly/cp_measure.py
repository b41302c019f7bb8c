# Charge pump and PFD measures

import numpy as np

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
