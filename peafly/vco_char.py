# VCO characterisation

from pathlib import Path

import numpy as np

from peafly import spice
from peafly.measure import MeasureError, crossings

WINDOW_MARGIN = 0.15
START_TIME = 1.2e-9
HOLD_TIME = 1.4e-9
SETTLE_TIME = 0.2e-9
MAX_STEP = 2e-12
RAMP_TIME = 100e-12
EDGE_TIME = 20e-12
SOURCE_OHMS = 200
COARSE_BANDS = (3, 7, 11, 15)

# vset sits a PMOS drop below vdd, like a diode-connected copy of the header. The drop is
# fitted to the bands' mean v_mid in the schematic at tt, ss, ff, ss at -40 C and ff at 125 C
# (within 5 mV at each), and falls with temperature like a threshold voltage.
DROP_NOMINAL = 0.369
DROP_PER_VOLT = 0.27
DROP_PER_KELVIN = -0.336e-3


def window(cfg):
    """Control-voltage window of the loop at this corner."""
    return WINDOW_MARGIN, cfg["vdd"] - WINDOW_MARGIN


def vset_voltage(cfg):
    """Control voltage that the pump presets, where every band lies near mid-span."""
    drop = (DROP_NOMINAL + DROP_PER_VOLT * (cfg["vdd"] - 0.7)
            + DROP_PER_KELVIN * (cfg["temp"] - 25))
    return round(cfg["vdd"] - drop, 4)


def band_bits(band):
    if not 0 <= int(band) <= 15 or int(band) != band:
        raise ValueError(f"band {band} outside 0 to 15")
    return [(int(band) >> bit) & 1 for bit in range(4)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_schedule(count, start=START_TIME, hold=HOLD_TIME):
    """Start and end of each held value; the first is applied from time zero, through start-up."""
    return [(start + i * hold, start + (i + 1) * hold) for i in range(count)]


def staircase(values, spans):
    """PWL corners of a staircase that holds values[i] over spans[i] with real edges."""
    points = [(0.0, values[0])]
    for value, (begin, _) in zip(values[1:], spans[1:]):
        points.append((begin, points[-1][1]))
        points.append((begin + EDGE_TIME, value))
    points.append((spans[-1][1], values[-1]))
    return points


def load_lines():
    """Next-stage inputs on every output: an inverter of nfin=2 n and p, minimum length."""
    lines = []
    for name in [f"ph{k}" for k in range(8)] + [f"dv{k}" for k in range(8)]:
        lines.append(f"Nlp_{name} load_{name} {name} vdd vdd pmos_lvt l=20n nfin=2")
        lines.append(f"Nln_{name} load_{name} {name} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"Cw_{name} {name} 0 {{wire_cap}}")
        lines.append(f"Cwl_{name} load_{name} 0 {{wire_cap}}")
    return lines


def bench_body(cfg, bands, vctrls, spans, stop):
    """Deck body: supply ramp, band code and control staircases, the VCO and its loads."""
    vdd = cfg["vdd"]
    outputs = " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"dv{k}" for k in range(8))
    lines = [
        ".option method=trap",
        "",
        "* supply ramp, no initial conditions",
        f"Vdd vdd 0 pwl(0 0 {RAMP_TIME:.3g} {vdd})",
        "",
        "* control voltage through a source resistance",
        f"Vctrl vctrl_source 0 {pwl(staircase(vctrls, spans))}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
        "",
        "* band code from logic drivers",
    ]
    for bit in range(4):
        levels = [vdd * band_bits(b)[bit] for b in bands]
        lines.append(f"Vb{bit} b{bit}_source 0 {pwl(staircase(levels, spans))}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    lines += [
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {outputs} vco",
        "",
        "* next-stage loads",
        *load_lines(),
        "",
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        "wrdata phases.txt " + " ".join(f"v(ph{k})" for k in range(8)),
        ".endc",
    ]
    return "\n".join(lines)


def frequencies(time, phases, level, spans, settle=SETTLE_TIME):
    """Frequency in each span from the last whole cycles of the eight phases after settling.

    phases holds the eight waveforms in order ph0 to ph7. Rising edges of all eight are
    merged, and the period is taken between edges of the same phase, so a span needs only
    a little over one cycle. The merged edges must follow the phase order.
    """
    if len(phases) != 8:
        raise MeasureError(f"{len(phases)} phases, expected 8")
    marked = []
    for k, wave in enumerate(phases):
        marked += [(t, k) for t in crossings(time, wave, level, "rise")]
    marked.sort()
    edges = np.array([t for t, _ in marked])
    order = np.array([k for _, k in marked])
    out = []
    for begin, end in spans:
        inside = (edges >= begin + settle) & (edges <= end)
        times, ks = edges[inside], order[inside]
        cycles = (times.size - 1) // 8
        if cycles < 1:
            raise MeasureError(f"less than a cycle between {begin + settle:.4g} s and {end:.4g} s")
        times, ks = times[-(8 * cycles + 1):], ks[-(8 * cycles + 1):]
        if np.any(np.mod(np.diff(ks), 8) != 1):
            raise MeasureError(f"phases out of order between {begin:.4g} s and {end:.4g} s")
        out.append(cycles / (times[-1] - times[0]))
    return out


def run_steps(cfg, bands, vctrls, folder):
    """One transient stepping band code and control voltage together; frequencies in Hz."""
    if len(bands) != len(vctrls) or not vctrls:
        raise ValueError("bands and control voltages must pair up")
    spans = step_schedule(len(vctrls))
    stop = spans[-1][1]
    body = bench_body(cfg, bands, vctrls, spans, stop)
    title = f"VCO at bands {bands[0]} to {bands[-1]}"
    where = spice.run(str(folder), title, body, cfg, stop_time=stop)
    names = [f"ph{k}" for k in range(8)]
    wave = spice.read_wrdata(Path(where) / "phases.txt", names)
    return frequencies(wave["time"], [wave[n] for n in names], cfg["vdd"] / 2, spans)


def measure(cfg, band, vctrls, folder):
    """Frequencies of one band at each control voltage, from a start-up with no initial conditions."""
    vctrls = [float(v) for v in vctrls]
    return run_steps(cfg, [band] * len(vctrls), vctrls, folder)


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


def find_vctrl(cfg, freq_hz, folder, tolerance=2e-3, tries=4):
    """Band and control voltage that give freq_hz, with the band chosen nearest mid-span."""
    folder = Path(folder)
    vset = vset_voltage(cfg)
    low, high = window(cfg)

    # survey every fourth band at vset, then the bands of the bracket
    survey = dict(zip(COARSE_BANDS, run_steps(cfg, COARSE_BANDS, [vset] * len(COARSE_BANDS),
                                              folder / "survey")))
    rest = bracket_bands(survey, freq_hz)
    if rest:
        survey.update(zip(rest, run_steps(cfg, rest, [vset] * len(rest), folder / "bracket")))
    band = nearest_band(survey, freq_hz)
    spice.progress(f"band {band} gives {survey[band] / 1e9:.4f} GHz at vset {vset:.3f} V")

    # secant on the control voltage
    v0, f0 = vset, survey[band]
    v1 = vset + (0.05 if f0 > freq_hz else -0.05)
    f1 = measure(cfg, band, [v1], folder / "secant0")[0]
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
        f1 = measure(cfg, band, [v1], folder / f"secant{attempt}")[0]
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
