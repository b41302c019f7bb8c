# VCO characterisation

import re
from pathlib import Path

import numpy as np

from peafly import fa_measure, mismatch, spice
from peafly.measure import MeasureError, crossings

WINDOW_MARGIN = 0.15
START_TIME = 1.5e-9
HOLD_TIME = 1.1e-9
SETTLE_TIME = 0.15e-9
MAX_STEP = 2.5e-12
RAMP_TIME = 100e-12
EDGE_TIME = 20e-12
SOURCE_OHMS = 200
COARSE_BANDS = (3, 7, 11, 15)

# Preset run: the pump charges the filter from zero, so it runs until vctrl has settled.
PRESET_STOP = 1000e-9
PRESET_STEP = 400e-12
PRESET_WINDOW = 2e-9
PRESET_DRIFT_SPAN = 40e-9
PRESET_DRIFT_LIMIT = 1e-3
PRESET_CORNER = 1e-12
HEADER_LOAD = "pmos_lvt l=40n nfin=160"

# Phase matching run: the adder reads phases at FREQ 16, so errors are shares of 16 steps.
MATCH_FREQ = 16
MATCH_START = 1.0e-9
MATCH_STOP = 4.0e-9


def window(cfg):
    """Control-voltage window of the loop at this corner."""
    return WINDOW_MARGIN, cfg["vdd"] - WINDOW_MARGIN


def ramp_corners(vdd, ramp=RAMP_TIME, corner=PRESET_CORNER):
    """Supply ramp from zero to vdd with a PWL corner every corner seconds."""
    count = int(round(ramp / corner))
    return [(k * corner, vdd * k / count) for k in range(count + 1)]


def preset_body(cfg):
    """Bias and pump with preset on and the pump off, into the filter and the header's gate."""
    vdd = cfg["vdd"]
    # Hold the steps short through the ramp by its corners. With a single 100 ps ramp the
    # deck stopped on a collapsed time step inside it at ff with 0.30 fF on every net.
    rise = pwl(ramp_corners(vdd))
    lines = [
        ".option method=trap itl1=500",
        "",
        "* supply ramp, no initial conditions",
        f"Vdd vdd 0 {rise}",
        "",
        "* logic inputs from drivers that rise with the supply",
        f"Vhigh high_source 0 {rise}",
        "Vlow low_source 0 0",
    ]
    for name in ("bias_en", "upb", "dnb", "preset", "icp0", "icp1", "icp2", "icp3", "icp4"):
        lines.append(f"R{name} high_source {name} {SOURCE_OHMS}")
    for name in ("up", "dn", "pump_en"):
        lines.append(f"R{name} low_source {name} {SOURCE_OHMS}")
    lines += [
        "",
        "Xbias vdd 0 bias_en vbn vbp bias",
        "Xcp vdd 0 up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 preset vbn vbp vctrl cp",
        "Xlpf vctrl 0 lpf",
        "",
        "* the VCO header's gate",
        f"Nheader_load vdd vctrl vdd vdd {HEADER_LOAD} asej={{aj(160)}} adej={{aj(160)}} "
        "psej={pj(160)} pdej={pj(160)}",
        "Cvctrl vctrl 0 {wire_cap}",
        "",
        f".tran 1p {PRESET_STOP:.6g} 0 {PRESET_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        "wrdata vctrl.txt v(vctrl)",
        ".endc",
    ]
    return "\n".join(lines)


def settled_level(time, value, window=PRESET_WINDOW, drift_span=PRESET_DRIFT_SPAN,
                  drift_limit=PRESET_DRIFT_LIMIT):
    """Mean of the last window of a waveform that must have settled.

    Fails when the mean over the last window differs by more than drift_limit from the
    mean over the window that ends drift_span earlier, or when the run is too short.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value arrays differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    end = t[-1]
    if end - t[0] < drift_span + window:
        raise MeasureError(f"run of {end - t[0]:.3g} s is shorter than the settling check")

    def mean(stop):
        inside = (t >= stop - window) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples before {stop:.4g} s")
        return float(np.mean(v[inside]))

    last, earlier = mean(end), mean(end - drift_span)
    if abs(last - earlier) > drift_limit:
        raise MeasureError(f"level still moving: {earlier:.4f} V then {last:.4f} V")
    return last


def vset_voltage(cfg, folder="preset"):
    """Control voltage that the pump's own preset sets, from a run of the bias and pump.

    The netlist must hold the bias, cp and lpf blocks.
    """
    where = spice.run(str(folder), "Pump preset into the filter", preset_body(cfg), cfg,
                      stop_time=PRESET_STOP)
    wave = spice.read_wrdata(Path(where) / "vctrl.txt", ["vctrl"])
    vset = settled_level(wave["time"], wave["vctrl"])
    low, high = window(cfg)
    if not low <= vset <= high:
        raise MeasureError(f"preset gives {vset:.4f} V, outside the window {low:.2f} to {high:.2f} V")
    spice.progress(f"pump preset settles at {vset:.4f} V")
    return vset


def band_bits(band):
    if not 0 <= int(band) <= 15 or int(band) != band:
        raise ValueError(f"band {band} outside 0 to 15")
    return [(int(band) >> bit) & 1 for bit in range(4)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_schedule(count, start=START_TIME, hold=HOLD_TIME):
    """Start and end of each held value; the first is applied from time zero, through start-up.
    hold is one time for every value or a list of one a value."""
    holds = [float(hold)] * count if np.ndim(hold) == 0 else [float(h) for h in hold]
    if len(holds) != count or any(h <= 0 for h in holds):
        raise ValueError(f"{count} values need {count} positive hold times")
    ends = start + np.cumsum(holds)
    return [(float(end - h), float(end)) for end, h in zip(ends, holds)]


def staircase(values, spans):
    """PWL corners of a staircase that holds values[i] over spans[i] with real edges."""
    points = [(0.0, values[0])]
    for value, (begin, _) in zip(values[1:], spans[1:]):
        points.append((begin, points[-1][1]))
        points.append((begin + EDGE_TIME, value))
    points.append((spans[-1][1], values[-1]))
    return points


def load_lines(supply="vdd"):
    """Next-stage inputs on every output: an inverter of nfin=2 n and p, minimum length."""
    junction = "asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}"
    lines = []
    for name in [f"ph{k}" for k in range(8)] + [f"dv{k}" for k in range(8)]:
        lines.append(f"Nlp_{name} load_{name} {name} {supply} {supply} pmos_lvt l=20n nfin=2 {junction}")
        lines.append(f"Nln_{name} load_{name} {name} 0 0 nmos_lvt l=20n nfin=2 {junction}")
        lines.append(f"Cw_{name} {name} 0 {{wire_cap}}")
        lines.append(f"Cwl_{name} load_{name} 0 {{wire_cap}}")
    return lines


def ramped(points):
    """A logic level that rises with the supply before its first value."""
    return [(0.0, 0.0), (RAMP_TIME, points[0][1])] + points[1:]


def bench_body(cfg, bands, vctrls, spans, stop):
    """Deck body: supply ramp, band code and control staircases, the VCO and its loads."""
    vdd = cfg["vdd"]
    outputs = " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"dv{k}" for k in range(8))
    lines = [
        ".option method=trap",
        "",
        "* supply ramp, no initial conditions",
        f"Vdd vdd 0 pwl(0 0 {RAMP_TIME:.3g} {vdd})",
        f"Vload vdd_load 0 pwl(0 0 {RAMP_TIME:.3g} {vdd})",
        "",
        "* control voltage through a source resistance",
        f"Vctrl vctrl_source 0 {pwl(staircase(vctrls, spans))}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
        "",
        "* band code from logic drivers",
    ]
    for bit in range(4):
        levels = [vdd * band_bits(b)[bit] for b in bands]
        lines.append(f"Vb{bit} b{bit}_source 0 {pwl(ramped(staircase(levels, spans)))}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    lines += [
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {outputs} vco",
        "",
        "* next-stage loads, on their own supply so that the VCO's current can be read",
        *load_lines("vdd_load"),
        "",
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        "wrdata phases.txt " + " ".join(f"v(ph{k})" for k in range(8)) + " i(vdd)",
        ".endc",
    ]
    return "\n".join(lines)


def settle_times(settle, spans):
    """One settling time a span, from one time for every span or a list of one a span."""
    settles = [float(settle)] * len(spans) if np.ndim(settle) == 0 else [float(x) for x in settle]
    if len(settles) != len(spans):
        raise MeasureError(f"{len(settles)} settling times for {len(spans)} spans")
    return settles


def frequencies(time, phases, level, spans, settle=SETTLE_TIME):
    """Frequency in each span from the edges of the eight phases after settling.

    phases holds the eight waveforms in order ph0 to ph7. Rising edges of all eight are
    merged and must follow the phase order, and a span must hold a whole cycle. Each phase
    with two edges or more in the span gives its period from its first to its last edge,
    and the period is the mean of these, weighted by the cycles each spans, so that the
    timing error of single edges averages over the phases. settle is one time for every
    span or a list of one a span.
    """
    if len(phases) != 8:
        raise MeasureError(f"{len(phases)} phases, expected 8")
    settles = settle_times(settle, spans)
    marked = []
    for k, wave in enumerate(phases):
        marked += [(t, k) for t in crossings(time, wave, level, "rise")]
    marked.sort()
    edges = np.array([t for t, _ in marked])
    order = np.array([k for _, k in marked])
    out = []
    for (begin, end), settle in zip(spans, settles):
        inside = (edges >= begin + settle) & (edges <= end)
        times, ks = edges[inside], order[inside]
        cycles = (times.size - 1) // 8
        if cycles < 1:
            raise MeasureError(f"less than a cycle between {begin + settle:.4g} s and {end:.4g} s")
        if np.any(np.mod(np.diff(ks), 8) != 1):
            raise MeasureError(f"phases out of order between {begin:.4g} s and {end:.4g} s")
        spans_of = [times[ks == k] for k in range(8)]
        counts = np.array([x.size - 1 for x in spans_of if x.size >= 2])
        lengths = np.array([x[-1] - x[0] for x in spans_of if x.size >= 2])
        out.append(float(counts.sum() / lengths.sum()))
    return out


def span_power(time, current, vdd, spans, settle=SETTLE_TIME):
    """Mean power in W drawn from a supply of vdd volts in each span after settling.

    current is the current of the supply source as ngspice gives it, negative while
    the source delivers power. settle is one time for every span or a list of one a span.
    """
    t = np.asarray(time, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise MeasureError("time and current arrays differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasureError("current holds NaN or infinity")
    out = []
    for (begin, end), settle in zip(spans, settle_times(settle, spans)):
        inside = (t >= begin + settle) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples between {begin + settle:.4g} s and {end:.4g} s")
        tt, ii = t[inside], i[inside]
        out.append(float(-vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0])))
    return out


def run_steps(cfg, bands, vctrls, folder, power=False, start=START_TIME, hold=HOLD_TIME,
              settle=SETTLE_TIME):
    """One transient stepping band code and control voltage together; frequencies in Hz,
    and with power set, the VCO's own supply power in W in each step as well. start is the
    time from the supply ramp to the first step's span; hold and settle are each one time
    or a list of one a step."""
    if len(bands) != len(vctrls) or not vctrls:
        raise ValueError("bands and control voltages must pair up")
    spans = step_schedule(len(vctrls), start=start, hold=hold)
    stop = spans[-1][1]
    body = bench_body(cfg, bands, vctrls, spans, stop)
    title = f"VCO at bands {bands[0]} to {bands[-1]}"
    where = spice.run(str(folder), title, body, cfg, stop_time=stop)
    names = [f"ph{k}" for k in range(8)] + ["ivdd"]
    wave = spice.read_wrdata(Path(where) / "phases.txt", names)
    freqs = frequencies(wave["time"], [wave[n] for n in names[:8]], cfg["vdd"] / 2, spans, settle)
    if not power:
        return freqs
    return freqs, span_power(wave["time"], wave["ivdd"], cfg["vdd"], spans, settle)


def measure(cfg, band, vctrls, folder, start=START_TIME):
    """Frequencies of one band at each control voltage, from a start-up with no initial conditions."""
    vctrls = [float(v) for v in vctrls]
    return run_steps(cfg, [band] * len(vctrls), vctrls, folder, start=start)


def bracket_bands(coarse, freq_hz):
    """Bands still to measure after the coarse survey, on frequency rising with the code.

    The band nearest freq_hz is the first at or above it or the one below, so with the
    coarse bands measured only the three below the first coarse band at or above freq_hz
    are missing. Fails when the coarse bands do not rise with the code."""
    bands = sorted(coarse)
    freqs = [coarse[b] for b in bands]
    if bands != list(COARSE_BANDS):
        raise MeasureError(f"coarse survey holds bands {bands}, expected {list(COARSE_BANDS)}")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("band frequencies do not rise with the band code")
    above = [b for b in bands if coarse[b] >= freq_hz]
    if not above:
        return []
    first = above[0]
    return [b for b in range(first - 3, first) if b >= 0]


def nearest_band(survey, freq_hz):
    """Band whose frequency lies nearest freq_hz, the lower band on a tie. Fails when the
    measured bands do not rise with the code, where the bracket would not hold."""
    if not survey:
        raise MeasureError("no bands measured")
    bands = sorted(survey)
    if np.any(np.diff([survey[b] for b in bands]) <= 0):
        raise MeasureError("band frequencies do not rise with the band code")
    return min(bands, key=lambda b: abs(survey[b] - freq_hz))


def find_vctrl(cfg, freq_hz, folder, tolerance=2e-3, tries=4, start=None,
               secant_start=START_TIME, steps=None, point=None):
    """Band and control voltage that give freq_hz, with the band chosen nearest freq_hz at
    the start voltage (the window's centre unless given, for example vset).

    steps(bands, vctrls, folder) gives the frequencies of a survey run and point(band,
    vctrl, folder) the frequency of one secant point. By default both start from a supply
    ramp, and secant_start is the start-up time of each one-point run of the secant."""
    folder = Path(folder)
    if steps is None:
        steps = lambda bands, vctrls, where: run_steps(cfg, bands, vctrls, where)
    if point is None:
        point = lambda band, vctrl, where: measure(cfg, band, [vctrl], where, start=secant_start)[0]
    low, high = window(cfg)
    begin = (low + high) / 2 if start is None else float(start)

    # survey every fourth band at the start voltage, then the bands of the bracket
    survey = dict(zip(COARSE_BANDS, steps(COARSE_BANDS, [begin] * len(COARSE_BANDS), folder / "survey")))
    rest = bracket_bands(survey, freq_hz)
    if rest:
        survey.update(zip(rest, steps(rest, [begin] * len(rest), folder / "bracket")))
    band = nearest_band(survey, freq_hz)
    spice.progress(f"band {band} gives {survey[band] / 1e9:.4f} GHz at {begin:.3f} V")

    # secant on the control voltage
    v0, f0 = begin, survey[band]
    v1 = begin + (0.05 if f0 > freq_hz else -0.05)
    f1 = point(band, v1, folder / "secant0")
    spice.progress(f"vctrl {v1:.4f} V gives {f1 / 1e9:.4f} GHz")
    for attempt in range(1, tries + 1):
        if abs(f1 - freq_hz) <= tolerance * freq_hz:
            break
        if f1 == f0:
            raise MeasureError("frequency does not move with the control voltage")
        v2 = v1 + (freq_hz - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, low), high)
        v0, f0 = v1, f1
        v1 = v2
        f1 = point(band, v1, folder / f"secant{attempt}")
        spice.progress(f"vctrl {v1:.4f} V gives {f1 / 1e9:.4f} GHz")
    if abs(f1 - freq_hz) > tolerance * freq_hz:
        raise MeasureError(f"{freq_hz / 1e9:.3f} GHz not reached: {f1 / 1e9:.4f} GHz in band {band}")
    return band, float(v1)


def _curve(vctrls, freqs):
    v = np.asarray(vctrls, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 2:
        raise MeasureError("control voltages and frequencies differ in shape")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError("curve holds NaN or infinity")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0):
        raise MeasureError("repeated control voltage")
    if np.any(f <= 0):
        raise MeasureError("frequency not positive")
    return v, f


def span(vctrls, freqs):
    """Lowest and highest frequency of a band inside the window."""
    _, f = _curve(vctrls, freqs)
    return float(f.min()), float(f.max())


def span_position(freq, low, high):
    """Where freq lies in a band's span, in % from the low end."""
    if not high > low:
        raise MeasureError(f"empty span {low:.4g} to {high:.4g} Hz")
    return 100 * (freq - low) / (high - low)


def overlap_pct(spans):
    """Least overlap of adjacent bands as % of the narrower span, and the lower band of that pair.

    A gap between two bands gives a negative overlap.
    """
    if len(spans) < 2:
        raise MeasureError("fewer than two bands")
    worst = None
    for k, ((low0, high0), (low1, high1)) in enumerate(zip(spans, spans[1:])):
        narrower = min(high0 - low0, high1 - low1)
        if not narrower > 0:
            raise MeasureError(f"band {k} or {k + 1} has an empty span")
        share = 100 * (min(high0, high1) - max(low0, low1)) / narrower
        if worst is None or share < worst[0]:
            worst = (share, k)
    return worst


def mid_voltage(vctrls, freqs):
    """Control voltage at which a band lies halfway across its span.

    The curve must fall with vctrl; it is interpolated piecewise linearly between points.
    """
    v, f = _curve(vctrls, freqs)
    if np.any(np.diff(f) >= 0):
        raise MeasureError("frequency does not fall with the control voltage")
    target = (f.min() + f.max()) / 2
    return float(np.interp(target, f[::-1], v[::-1]))


def kvco(vctrls, freqs, at, step):
    """Gain in Hz/V from at to at + step, negative for this oscillator."""
    v, f = _curve(vctrls, freqs)
    near = [np.argmin(np.abs(v - at)), np.argmin(np.abs(v - at - step))]
    if abs(v[near[0]] - at) > 1e-6 or abs(v[near[1]] - at - step) > 1e-6 or near[0] == near[1]:
        raise MeasureError(f"no points at {at:.4g} V and {at + step:.4g} V")
    return float((f[near[1]] - f[near[0]]) / (v[near[1]] - v[near[0]]))


def overlap_in_range(spans, low, high):
    """Least and largest overlap, in % of the narrower span, of the adjacent pairs that carry
    part of low to high: a pair counts when either band reaches into that range."""
    if not high > low:
        raise MeasureError(f"empty range {low:.4g} to {high:.4g} Hz")
    shares = []
    for k, ((low0, high0), (low1, high1)) in enumerate(zip(spans, spans[1:])):
        narrower = min(high0 - low0, high1 - low1)
        if not narrower > 0:
            raise MeasureError(f"band {k} or {k + 1} has an empty span")
        if min(low0, low1) <= high and max(high0, high1) >= low:
            shares.append(100 * (min(high0, high1) - max(low0, low1)) / narrower)
    if not shares:
        raise MeasureError(f"no band reaches {low / 1e9:.3g} to {high / 1e9:.3g} GHz")
    return min(shares), max(shares)


def crossing_voltage(vctrls, freqs, target):
    """Control voltage at which a falling tuning curve passes target, interpolated linearly."""
    v, f = _curve(vctrls, freqs)
    if np.any(np.diff(f) >= 0):
        raise MeasureError("frequency does not fall with the control voltage")
    if not f.min() <= target <= f.max():
        raise MeasureError(f"{target / 1e9:.4g} GHz lies outside {f.min() / 1e9:.4g} to "
                           f"{f.max() / 1e9:.4g} GHz")
    return float(np.interp(target, f[::-1], v[::-1]))


def kvco_at_frequency(vctrls, freqs, target):
    """Gain in Hz/V of the segment of a falling tuning curve that holds target, and the
    control voltage there. Negative for this oscillator."""
    v, f = _curve(vctrls, freqs)
    where = crossing_voltage(v, f, target)
    k = int(np.clip(np.searchsorted(v, where, side="right") - 1, 0, v.size - 2))
    return float((f[k + 1] - f[k]) / (v[k + 1] - v[k])), where


def band_for_frequency(at_start, freq_hz):
    """Band whose frequency at the start voltage lies nearest freq_hz, as the controller's
    search and its comparison of two bands leave it; the lower band on a tie."""
    if not at_start:
        raise MeasureError("no bands measured")
    freqs = np.asarray(at_start, dtype=float)
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("band frequencies do not rise with the band code")
    return int(np.argmin(np.abs(freqs - freq_hz)))


def phase_shares(time, phases, level, start, stop, freq_word=MATCH_FREQ):
    """Error of each phase's rising edge against k/8 of the VCO period after ph0, averaged
    over the cycles from start to stop, as a share of the adder's output period at
    freq_word (freq_word phase steps), and the VCO frequency over the same cycles."""
    if len(phases) != 8:
        raise MeasureError(f"{len(phases)} phases, expected 8")
    rises = [crossings(time, wave, level, "rise") for wave in phases]
    ph0 = rises[0][(rises[0] >= start) & (rises[0] <= stop)]
    if ph0.size < 3:
        raise MeasureError(f"{ph0.size} ph0 edges between {start:.4g} s and {stop:.4g} s, need 3")
    period = float(np.median(np.diff(ph0)))
    errors = fa_measure.phase_spacing(rises, start, stop)
    return errors / (freq_word * period / 8), 1 / period


def selected_offsets(text, keep):
    """A netlist from mismatch.with_mismatch with every offset set to zero but those of the
    devices whose name matches the regular expression keep."""
    pattern = re.compile(keep)
    out = []
    kept = 0
    for line in text.splitlines():
        if line[:1] in ("N", "n") and f"{mismatch.PARAMETER}=" in line:
            if pattern.fullmatch(line.split()[0]):
                kept += 1
            else:
                line = re.sub(rf"{mismatch.PARAMETER}=\S+", f"{mismatch.PARAMETER}=0", line)
        out.append(line)
    if kept == 0:
        raise MeasureError(f"no device matches {keep!r}")
    return "\n".join(out) + "\n", kept


def match_run(cfg, band, vctrl, folder):
    """Phase shares and frequency of one VCO with its loads at a fixed band and vctrl."""
    spans = [(MATCH_START, MATCH_STOP)]
    body = bench_body(cfg, [band], [vctrl], spans, MATCH_STOP)
    where = spice.run(str(folder), f"VCO phases at band {band}, vctrl {vctrl:.4f} V", body, cfg,
                      stop_time=MATCH_STOP)
    names = [f"ph{k}" for k in range(8)] + ["ivdd"]
    wave = spice.read_wrdata(Path(where) / "phases.txt", names)
    return phase_shares(wave["time"], [wave[n] for n in names[:8]], cfg["vdd"] / 2, MATCH_START, MATCH_STOP)
