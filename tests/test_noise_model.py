# Closed-loop noise model tests

import numpy as np
import pytest

from model import loop as linear
from model import noise

FREQ = np.logspace(3, 10, 71)


def plan():
    return linear.Loop(23.5e-6, 4.5e9, 16, 21e3, 6e-12, 0.204e-12)


def test_flat_phase_noise_integrates_to_closed_form():
    print("flat -100 dBc/Hz from 10 kHz to 100 MHz at 2 GHz")
    timing = noise.timing_from_dbc(np.full(FREQ.shape, -100.0), 2e9)
    expected = np.sqrt(2e-10 * (100e6 - 10e3)) / (2 * np.pi * 2e9)
    assert expected == pytest.approx(11.25e-12, rel=1e-3)
    assert noise.rms_jitter(FREQ, timing) == pytest.approx(expected, rel=1e-3)


def test_falling_spectrum_integrates_to_closed_form():
    print("timing density falling as 1/f^2")
    timing = 1e-20 / FREQ ** 2
    expected = np.sqrt(1e-20 * (1 / 10e3 - 1 / 100e6))
    assert noise.rms_jitter(FREQ, timing) == pytest.approx(expected, rel=5e-3)


def test_dbc_and_timing_are_inverse():
    print("dBc to timing and back")
    assert noise.dbc_from_timing(noise.timing_from_dbc(-123.0, 2e9), 2e9) == pytest.approx(-123.0)


def test_spectrum_short_of_the_band_fails():
    print("spectrum that stops at 50 MHz")
    freq = np.logspace(3, np.log10(50e6), 30)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(freq, np.ones(freq.shape) * 1e-30)


def test_garbled_spectrum_fails():
    print("spectrum with NaN, negative density, falling frequency")
    bad = np.full(FREQ.shape, 1e-30)
    bad[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ, bad)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ, -np.abs(bad))
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(FREQ[::-1], np.full(FREQ.shape, 1e-30))


def test_oscillator_noise_passes_far_above_the_bandwidth():
    print("1/(1+L) at 2 GHz and at 10 kHz")
    loop = plan()
    assert noise.oscillator_transfer(np.array([2e9]), loop)[0] == pytest.approx(1.0, abs=1e-3)
    assert noise.oscillator_transfer(np.array([10e3]), loop)[0] < 1e-6


def test_in_band_pump_noise_is_multiplied_by_n():
    print("pump noise at 10 kHz in radians at the oscillator, N = 16 and N = 8")
    f = np.array([10e3])
    for n in (16, 8):
        loop = linear.Loop(23.5e-6, 4.5e9, n, 21e3, 6e-12, 0.204e-12)
        f_vco = n * linear.F_REF
        radians = noise.pump_transfer(f, loop)[0] * (2 * np.pi * f_vco) ** 2
        assert radians == pytest.approx((2 * np.pi * n / loop.icp) ** 2, rel=1e-3)


def test_input_timing_passes_in_band_and_is_cut_above():
    print("L/(1+L) at 10 kHz and at 2 GHz")
    loop = plan()
    assert noise.input_transfer(np.array([10e3]), loop)[0] == pytest.approx(1.0, abs=1e-3)
    assert noise.input_transfer(np.array([2e9]), loop)[0] < 1e-3


def test_resistor_noise_reaches_the_output_through_the_oscillator_gain():
    print("control voltage noise far above the bandwidth")
    loop = plan()
    f = np.array([1e9])
    expected = (loop.kvco / f[0]) ** 2 / (2 * np.pi * 4e9) ** 2
    assert noise.control_transfer(f, loop, 4e9)[0] == pytest.approx(expected, rel=2e-3)


def test_ring_noise_follows_rms_and_mean_of_the_sensitivity():
    print("white noise through the rms, flicker through the mean")
    h = np.array([1e13, -1e13, 3e13, -3e13])
    white = np.full(4, 4e-23)
    flicker = np.zeros((4, FREQ.size))
    s = noise.ring_phase_noise(FREQ, h, white, flicker, nodes=8)
    expected = 8 * np.mean(h ** 2) * 4e-23 / (2 * np.pi * FREQ) ** 2
    assert np.allclose(s, expected, rtol=1e-9)

    # a sensitivity of zero mean takes no flicker up
    flicker = np.tile(1e-20 / FREQ, (4, 1))
    s = noise.ring_phase_noise(FREQ, h, np.zeros(4), flicker, nodes=8)
    assert np.all(s < 1e-12 * expected)

    # one of mean 1e13 does, as h_dc^2 S
    s = noise.ring_phase_noise(FREQ, h + 1e13, np.zeros(4), flicker, nodes=1)
    assert np.allclose(s, 1e26 * 1e-20 / FREQ / (2 * np.pi * FREQ) ** 2, rtol=1e-9)


def test_sensitivity_sign_from_shifts():
    print("a delay is a negative phase")
    phase = np.arange(8) / 8 + 0.01
    shift = np.where(phase < 0.5, 100e-15, -50e-15)
    h = noise.effective_sensitivity(phase, shift, 0.2e-15, 250e-12, 8)
    expected = -2 * np.pi * 100e-15 / 250e-12 / 0.2e-15
    assert h[1] == pytest.approx(expected, rel=1e-6)
    assert h[6] == pytest.approx(-0.5 * expected, rel=1e-6)


def test_edge_density_of_white_jitter():
    print("1 ps rms at 250 MHz")
    f = np.array([1e6, 100e6, 200e6])
    d = noise.edge_density(1e-24, 250e6, f)
    assert d[0] == pytest.approx(2 * 1e-24 / 250e6)
    assert d[2] == 0.0


def test_shaped_sequence_keeps_its_spectrum():
    print("seeded white sequence against its density")
    rng = np.random.default_rng(1)
    density = np.full(FREQ.shape, 4e-30)
    x = noise.shaped_sequence(FREQ, density, 250e6, 2 ** 16, rng)
    expected = np.sqrt(4e-30 * 125e6)
    assert np.std(x) == pytest.approx(expected, rel=0.03)

    # the same seed gives the same sequence
    again = noise.shaped_sequence(FREQ, density, 250e6, 2 ** 16, np.random.default_rng(1))
    assert np.array_equal(x, again)


def test_unknown_source_kind_fails():
    print("source of an unknown kind")
    with pytest.raises(noise.NoiseError):
        noise.closed_loop(FREQ, plan(), 4e9, {"x": ("nothing", np.ones(FREQ.shape))})


def test_white_frequency_noise_gives_phase_falling_as_1_over_f2():
    print("S_y of 1e4 Hz^2/Hz against S_phi = S_y/f^2")
    assert np.allclose(noise.frequency_density(FREQ, 1e4 / FREQ ** 2), 1e4)


def test_band_limited_rms_keeps_in_band_tones_only():
    print("tones at 1 MHz and at 120 MHz sampled at 250 MHz")
    t = np.arange(2 ** 14) / 250e6
    inside = 1e-12 * np.sin(2 * np.pi * 250e6 * 64 / 2 ** 14 * t)
    outside = 3e-12 * np.sin(2 * np.pi * 250e6 * 7864 / 2 ** 14 * t)
    assert noise.band_limited_rms(inside + outside, 250e6) == pytest.approx(1e-12 / np.sqrt(2),
                                                                            rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.band_limited_rms(np.full(10, 1.0), 250e6)


def test_noise_hooks_refuse_out_of_order_use():
    print("phase chunk out of sequence, comparison beyond the sequence")
    rng = np.random.default_rng(3)
    phase = noise.PhaseNoise(FREQ, 1e-2 / FREQ ** 2, 0.5e-9, 64, rng, 0.0)
    phase(0.0, 0.5e-9)
    with pytest.raises(noise.NoiseError):
        phase(2e-9, 2.5e-9)
    charge = noise.ChargeNoise(FREQ, np.full(FREQ.shape, 1e-25), np.full(FREQ.shape, 1e-32),
                               10e-6, 16, rng)
    with pytest.raises(noise.NoiseError):
        charge(16)


def test_event_loop_carries_input_noise_like_the_linear_loop():
    print("white timing noise at the PFD through the event-driven loop, 1024 cycles")
    import plant_case
    from model.events import NOISE_CHUNK, EventLoop
    from model.plant import Plant

    plant = Plant.from_dict(plant_case.plant_dict())
    band, n, code = 8, 12, 8
    vlock = plant.lock_voltage(band, n)
    loop = linear.Loop(plant.icp(code, vlock), abs(plant.kvco(band, vlock)), n, plant.r,
                       plant.c1, plant.c2)
    timing = np.full(FREQ.shape, 2 * (1e-12) ** 2 / 250e6)
    quiet = np.full(FREQ.shape, 1e-60)
    expected = noise.rms_jitter(FREQ, noise.closed_loop(
        FREQ, loop, n * 250e6, {"in": ("input", timing)})["in"])
    found = noise.time_domain_jitter(
        EventLoop, plant, band, n, code,
        {"freq": FREQ, "oscillator": quiet, "pump": quiet, "input": timing}, 1024, 7, NOISE_CHUNK)
    assert found == pytest.approx(expected, rel=0.2)


def test_independent_flicker_sources_do_not_cancel():
    print("two devices, each on for half the cycle, under a sensitivity of opposite signs")
    h = np.array([1e13, 1e13, -1e13, -1e13])
    on_first = np.tile(1e-20 / FREQ, (4, 1)) * np.array([1, 1, 0, 0])[:, None]
    on_second = np.tile(1e-20 / FREQ, (4, 1)) * np.array([0, 0, 1, 1])[:, None]
    apart = noise.ring_phase_noise(FREQ, h, np.zeros(4), np.array([on_first, on_second]), 1)
    lumped = noise.ring_phase_noise(FREQ, h, np.zeros(4), on_first + on_second, 1)
    each = (0.5 * 1e13) ** 2 * 1e-20 / FREQ / (2 * np.pi * FREQ) ** 2
    assert np.allclose(apart, 2 * each, rtol=1e-9)
    assert np.all(lumped < 1e-9 * apart)
