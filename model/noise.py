# Closed-loop phase noise and jitter

import numpy as np

from model.loop import F_REF, T_REF, open_loop

BAND = (10e3, 100e6)
NODES = 8


class NoiseError(ValueError):
    pass


def _checked(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape[-1:] or freq.size < 2:
        raise NoiseError("frequency and density differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("negative density")
    return freq, density


# Integration

def rms_jitter(freq, timing, band=BAND):
    """rms of a one-sided timing density (s^2/Hz) over the band, in seconds.

    The density is interpolated on log-log axes onto a fine grid, so a sweep of ten
    points a decade integrates a power law to well under 1 %."""
    freq, timing = _checked(freq, timing)
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    floor = 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(timing + floor)))
    return float(np.sqrt(np.trapezoid(values, grid)))


def timing_from_dbc(dbc_hz, carrier):
    """Timing density in s^2/Hz from L(f) in dBc/Hz at a carrier, with S_phi = 2 L."""
    return 2 * 10 ** (np.asarray(dbc_hz, dtype=float) / 10) / (2 * np.pi * carrier) ** 2


def dbc_from_timing(timing, carrier):
    return 10 * np.log10(np.asarray(timing, dtype=float) * (2 * np.pi * carrier) ** 2 / 2)


# Free-running ring from its impulse sensitivity

def ring_phase_noise(freq, sensitivity, white, flicker, nodes=NODES):
    """One-sided phase density S_phi (rad^2/Hz) of a ring from the sensitivity of one node.

    sensitivity holds dphi/dq (rad/C) of one node at even points across the cycle, white its
    white current density (A^2/Hz) there, and flicker the flicker density at each offset of
    every independent source on the node, one row a point (sources x points x offsets, or
    points x offsets for one source). Every node carries the same, shifted. White noise goes
    through the rms of the effective sensitivity and each source's flicker through its mean,
    after Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"."""
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim == 2:
        flicker = flicker[None]
    if flicker.ndim != 3:
        raise NoiseError("flicker must be points x offsets or sources x points x offsets")
    freq, _ = _checked(freq, flicker[0])
    if h.shape != white.shape or flicker.shape[1] != h.size:
        raise NoiseError("sensitivity and noise points differ in number")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("negative density")
    white_part = np.mean(h ** 2 * white)
    flicker_part = sum(np.mean(h[:, None] * np.sqrt(source), axis=0) ** 2 for source in flicker)
    return nodes * (white_part + flicker_part) / (2 * np.pi * freq) ** 2


def control_phase_noise(freq, volts, kvco):
    """S_phi (rad^2/Hz) from a voltage density (V^2/Hz) at the control input, kvco in Hz/V."""
    freq, volts = _checked(freq, volts)
    return kvco ** 2 * volts / freq ** 2


def effective_sensitivity(phase, shift_s, charge, period, points):
    """dphi/dq at even points of the cycle from kicks at scattered phases.

    phase is each kick's place in the cycle (0 to 1), shift_s the delay it left in seconds.
    An advance is a positive phase, so dphi = -2 pi shift / period."""
    phase = np.asarray(phase, dtype=float)
    shift = np.asarray(shift_s, dtype=float)
    if phase.shape != shift.shape or phase.size < 8:
        raise NoiseError("need at least eight kicks")
    order = np.argsort(phase)
    x, y = phase[order], -2 * np.pi * shift[order] / period / charge
    grid = np.arange(points) / points
    return np.interp(grid, x, y, period=1.0)


# Closed-loop transfers

def _gain(freq, loop):
    return open_loop(2j * np.pi * np.asarray(freq, dtype=float), loop)


def oscillator_transfer(freq, loop):
    """|1/(1+L)|^2, which high-passes the oscillator's own noise."""
    return np.abs(1 / (1 + _gain(freq, loop))) ** 2


def input_transfer(freq, loop):
    """|L/(1+L)|^2 for timing noise at the PFD inputs, in seconds at the output. In radians
    at the oscillator the same noise is N times larger."""
    g = _gain(freq, loop)
    return np.abs(g / (1 + g)) ** 2


def pump_transfer(freq, loop):
    """Output timing density per pump current density, s^2/Hz per A^2/Hz.

    A noise current i moves the oscillator phase as an input error of 2 pi i/Icp radians of
    the reference, which is T_ref i/Icp in seconds."""
    return (loop.tref / loop.icp) ** 2 * input_transfer(freq, loop)


def control_transfer(freq, loop, f_vco):
    """Output timing density per open-loop control voltage density, s^2/Hz per V^2/Hz."""
    freq = np.asarray(freq, dtype=float)
    return (loop.kvco / freq) ** 2 / (2 * np.pi * f_vco) ** 2 * oscillator_transfer(freq, loop)


def edge_density(variance, rate, freq, flicker=None):
    """One-sided timing density of edges with white jitter of this variance at this rate,
    plus any flicker density, over the band below rate/2."""
    freq = np.asarray(freq, dtype=float)
    out = np.full(freq.shape, 2 * variance / rate)
    if flicker is not None:
        out = out + np.asarray(flicker, dtype=float)
    out[freq > rate / 2] = 0.0
    return out


# Whole loop

def closed_loop(freq, loop, f_vco, sources):
    """Output timing densities (s^2/Hz) of each source through the loop.

    sources maps a name to (kind, density): kind 'oscillator' is the free-running S_phi in
    rad^2/Hz, 'input' timing at the PFD inputs in s^2/Hz, 'pump' current in A^2/Hz,
    'control' the filter's open-loop voltage at vctrl in V^2/Hz, and 'output' timing added
    after the loop in s^2/Hz."""
    freq = np.asarray(freq, dtype=float)
    out = {}
    for name, (kind, density) in sources.items():
        _, density = _checked(freq, density)
        if kind == "oscillator":
            out[name] = density / (2 * np.pi * f_vco) ** 2 * oscillator_transfer(freq, loop)
        elif kind == "input":
            out[name] = density * input_transfer(freq, loop)
        elif kind == "pump":
            out[name] = density * pump_transfer(freq, loop)
        elif kind == "control":
            out[name] = density * control_transfer(freq, loop, f_vco)
        elif kind == "output":
            out[name] = density
        else:
            raise NoiseError(f"unknown source kind {kind!r}")
    return out


def jitter_table(freq, shaped, band=BAND):
    """rms jitter in seconds of each shaped source and of their root sum of squares."""
    table = {name: rms_jitter(freq, density, band) for name, density in shaped.items()}
    table["total"] = float(np.sqrt(sum(v ** 2 for v in table.values())))
    return table


# Seeded time series

def shaped_sequence(freq, density, rate, count, rng):
    """A real sequence at rate whose one-sided density follows density(freq), flicker
    included, from white Gaussian numbers of a seeded generator shaped in frequency."""
    freq, density = _checked(freq, density)
    bins = np.fft.rfftfreq(count, 1 / rate)
    level = np.interp(np.log(np.maximum(bins, freq[0])), np.log(freq),
                      np.asarray(density, dtype=float))
    level[0] = 0.0
    spectrum = (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    spectrum *= np.sqrt(level * rate * count / 4)
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


# Time-domain loop with noise

def frequency_density(freq, phase_density):
    """One-sided density of the frequency deviation (Hz^2/Hz) from S_phi (rad^2/Hz). The
    phase is 2 pi times the integral of the deviation, so S_phi = S_y / f^2."""
    freq, phase_density = _checked(freq, phase_density)
    return freq ** 2 * phase_density


class PhaseNoise:
    """Excess oscillator cycles over each noise chunk of the event loop, from a seeded
    frequency-deviation sequence. Chunks must be asked for in order and back to back."""

    def __init__(self, freq, phase_density, chunk, count, rng, start):
        self.deviation = shaped_sequence(freq, frequency_density(freq, phase_density),
                                         1 / chunk, count, rng)
        self.chunk = chunk
        self.start = start
        self.index = 0

    def __call__(self, t0, t1):
        expected = self.start + self.index * self.chunk
        if abs(t0 - expected) > 1e-3 * self.chunk or abs(t1 - t0 - self.chunk) > 1e-3 * self.chunk:
            raise NoiseError(f"noise chunk {t0:.6g} to {t1:.6g} s out of sequence")
        if self.index >= self.deviation.size:
            raise NoiseError("run longer than the noise sequence")
        value = self.deviation[self.index] * (t1 - t0)
        self.index += 1
        return value


class ChargeNoise:
    """Extra charge at each comparison: the pump's average current noise over a reference
    period, and timing noise at the PFD inputs times the pump current."""

    def __init__(self, freq, current_density, timing_density, icp, count, rng):
        current = shaped_sequence(freq, current_density, F_REF, count, rng)
        timing = shaped_sequence(freq, timing_density, F_REF, count, rng)
        self.charge = current * T_REF - icp * timing

    def __call__(self, index):
        if not 0 <= index < self.charge.size:
            raise NoiseError(f"comparison {index} beyond the noise sequence")
        return self.charge[index]


def band_limited_rms(errors, rate, band=BAND):
    """rms of a sequence sampled at rate, after removing its mean and every component
    outside the band."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise NoiseError("too few or garbled samples")
    spectrum = np.fft.rfft(errors - errors.mean())
    bins = np.fft.rfftfreq(errors.size, 1 / rate)
    spectrum[(bins < band[0]) | (bins > band[1])] = 0
    return float(np.std(np.fft.irfft(spectrum, errors.size)))


def time_domain_jitter(loop_class, plant, band, n, code, sources, cycles, seed, chunk):
    """rms over the band of the divided edges' timing error in an event-driven run from lock.

    sources holds freq, the free-running S_phi, the pump's average current density and the
    timing density at the PFD inputs. The first eighth of the run is left out while the
    noise builds up."""
    rng = np.random.default_rng(seed)
    freq = sources["freq"]
    first = 10 * T_REF
    duration = (cycles + 2) * T_REF
    chunks = int(np.ceil(duration / chunk)) + 4
    phase = PhaseNoise(freq, sources["oscillator"], chunk, chunks, rng, first - T_REF / 2)
    charge = ChargeNoise(freq, sources["pump"], sources["input"], plant.icp(code, plant.lock_voltage(band, n)),
                         cycles + 16, rng)
    loop = loop_class.in_lock(plant, band, n, code, first, phase_noise=phase,
                              charge_noise=charge, guard=False)
    edges = [first + k * T_REF for k in range(cycles)]
    for start in range(0, cycles, 1024):
        block = edges[start:start + 1024]
        loop.advance(block[-1] + T_REF / 4, block)
    errors = np.array([fb - ref for ref, fb in loop.comparisons])
    if errors.size < cycles - 2:
        raise NoiseError(f"{errors.size} comparisons in {cycles} reference cycles")
    return band_limited_rms(errors[cycles // 8:], F_REF)
