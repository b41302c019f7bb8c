# Waveform measurements

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation; edge is rise or fall."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(t, v, level, after=0.0):
    """Mean frequency from rising edges after a time."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pulses(rises, falls):
    """High and low pulses as (start, width, level) from interleaved edges."""
    events = sorted([(float(x), 1) for x in rises] + [(float(x), 0) for x in falls])
    out = []
    for (t0, lvl0), (t1, lvl1) in zip(events, events[1:]):
        if lvl0 == lvl1:
            raise MeasureError(f"two {'rising' if lvl0 else 'falling'} edges in a row at {t0:.4g} s")
        out.append((t0, t1 - t0, lvl0))
    return out


def duty_table(freq, dmode):
    """High time over period from the flying adder's duty table."""
    high = freq // 2 - dmode
    if high < 1:
        raise MeasureError(f"Dmode {dmode} has no entry at FREQ {freq}")
    return high / freq


def duty_cycles(rises, falls):
    """High time over period for each full output cycle (rise to rise)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    out = []
    for r0, r1 in zip(rises, rises[1:]):
        inside = falls[(falls > r0) & (falls < r1)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {r0:.4g} s")
        out.append((inside[0] - r0) / (r1 - r0))
    if not out:
        raise MeasureError("no full output cycle")
    return np.array(out)


def phase_errors(ref_edges, fb_edges):
    """fb minus ref at each ref edge, from the nearest fb edge; positive means fb is late."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no edges to compare")
    idx = np.searchsorted(fb, ref)
    lo = np.clip(idx - 1, 0, fb.size - 1)
    hi = np.clip(idx, 0, fb.size - 1)
    pick = np.where(np.abs(fb[lo] - ref) <= np.abs(fb[hi] - ref), lo, hi)
    return fb[pick] - ref


def locked_cycles(errors, window=20e-12):
    """Edges at the end of a run whose phase error stays inside the window."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no phase errors")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error holds NaN")
    count = 0
    for e in errors[::-1]:
        if abs(e) > window:
            break
        count += 1
    return count


def spur_dbc(edges, f_ref):
    """Sideband at f_ref of the phase modulation seen in a run of edge times, in dBc.

    The edge times are fitted with a parabola, which takes up a slow drift, and a sine and
    cosine at f_ref; the
    phase amplitude beta gives sidebands of beta/2 for small modulation.
    """
    t = np.asarray(edges, dtype=float)
    if t.size < 16:
        raise MeasureError("fewer than sixteen edges for a spur")
    k = np.arange(t.size)
    mean_period = (t[-1] - t[0]) / (t.size - 1)
    span = t[-1] - t[0]
    if span * f_ref < 2:
        raise MeasureError("fewer than two reference periods of edges")
    x = k / k[-1]
    basis = np.column_stack([np.ones_like(t), x, x * x, np.sin(2 * np.pi * f_ref * t),
                             np.cos(2 * np.pi * f_ref * t)])
    coef, *_ = np.linalg.lstsq(basis, t, rcond=None)
    amplitude = np.hypot(coef[3], coef[4])
    beta = 2 * np.pi * amplitude / mean_period
    return 20 * np.log10(max(beta / 2, 1e-12))


def settle_cycles(rises, load_time, new_period, tolerance):
    """Output cycles, from the one in which the load arrives, before every period equals
    new_period within tolerance."""
    rises = np.asarray(rises, dtype=float)
    before = rises[rises <= load_time]
    if before.size == 0:
        raise MeasureError("no rising edge before the load")
    after = rises[rises >= before[-1]]
    if after.size < 4:
        raise MeasureError("fewer than four rising edges after the load")
    per = np.diff(after)
    good = np.abs(per - new_period) <= tolerance
    if not good[-3:].all():
        raise MeasureError("the new period never holds")
    bad = np.nonzero(~good)[0]
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def correction_sign(errors, charge_steps, threshold=5e-12):
    """Whether the charge that the pump puts on the filter at each edge opposes its phase
    error, over the edges whose error exceeds the threshold; returns (all right, edges judged).

    A late divided edge (positive error) needs UP, which lowers vctrl, so the filter's charge
    must fall at that edge, and rise at an early one."""
    e = np.asarray(errors, dtype=float)
    d = np.asarray(charge_steps, dtype=float)
    if e.shape != d.shape or e.size == 0:
        raise MeasureError("phase errors and filter steps differ in length")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(d))):
        raise MeasureError("phase error or filter step holds NaN")
    judged = np.abs(e) > threshold
    if np.count_nonzero(judged) < 3:
        raise MeasureError("fewer than three cycles with an error to judge the correction by")
    right = np.sign(d[judged]) == -np.sign(e[judged])
    return bool(right.all()), int(np.count_nonzero(judged))


def step_agreement(errors, model, step, at):
    """Largest difference between the phase errors after a reference step at edge at, each
    taken from the mean of the errors before it, and the model's response at the same
    edges, as a share of the step."""
    e = np.asarray(errors, dtype=float)
    m = np.asarray(model, dtype=float)
    if not 1 <= at < e.size:
        raise MeasureError(f"no edges before or after the step at edge {at}")
    if m.shape != (e.size - at,):
        raise MeasureError(f"{m.size} model edges against {e.size - at} after the step")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(m))):
        raise MeasureError("phase error or model holds NaN")
    if step == 0 or not np.isfinite(step):
        raise MeasureError("no step")
    deviation = e[at:] - np.mean(e[:at])
    return float(np.max(np.abs(deviation - m)) / abs(step))
