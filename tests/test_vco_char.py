# VCO characterisation tests

import numpy as np
import pytest

from peafly import mismatch
from peafly import vco_char as vc
from peafly.measure import MeasureError


def eight_phases(period, stop, step=1e-12, rise=10e-12, order=range(8)):
    """Square waves of 0.7 V in which phase k rises k*period/8 after phase 0."""
    t = np.arange(0, stop, step)
    waves = []
    for k in order:
        phase = np.mod(t - k * period / 8, period)
        waves.append(0.7 * (np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)))
    return t, waves


def test_frequency_of_known_phases():
    print("eight phases at 2.5 GHz")
    t, waves = eight_phases(400e-12, 3e-9)
    f = vc.frequencies(t, waves, 0.35, [(0.0, 1.5e-9), (1.5e-9, 3e-9)], settle=0.1e-9)
    assert f == pytest.approx([2.5e9, 2.5e9], rel=1e-4)


def test_frequency_needs_a_whole_cycle():
    t, waves = eight_phases(1e-9, 2e-9)
    with pytest.raises(MeasureError):
        vc.frequencies(t, waves, 0.35, [(0.0, 1.0e-9)], settle=0.1e-9)


def test_frequency_rejects_reversed_phases():
    t, waves = eight_phases(400e-12, 2e-9, order=[0, 7, 6, 5, 4, 3, 2, 1])
    with pytest.raises(MeasureError):
        vc.frequencies(t, waves, 0.35, [(0.0, 2e-9)], settle=0.1e-9)


def test_frequency_rejects_missing_phases():
    t, waves = eight_phases(400e-12, 2e-9)
    with pytest.raises(MeasureError):
        vc.frequencies(t, waves[:4], 0.35, [(0.0, 2e-9)])


def test_band_bits():
    assert vc.band_bits(5) == [1, 0, 1, 0]
    assert vc.band_bits(15) == [1, 1, 1, 1]
    with pytest.raises(ValueError):
        vc.band_bits(16)


def test_staircase_holds_each_value_over_its_span():
    spans = vc.step_schedule(3, start=1e-9, hold=1e-9)
    assert np.allclose(spans, [(1e-9, 2e-9), (2e-9, 3e-9), (3e-9, 4e-9)], rtol=0, atol=1e-15)
    points = vc.staircase([0.1, 0.2, 0.3], spans)
    times = [p[0] for p in points]
    assert times == sorted(times)
    assert np.interp(1.5e-9, times, [p[1] for p in points]) == pytest.approx(0.1)
    assert np.interp(2.5e-9, times, [p[1] for p in points]) == pytest.approx(0.2)
    assert points[-1] == pytest.approx((4e-9, 0.3))


def test_span_position():
    assert vc.span_position(3.5e9, 3e9, 4e9) == pytest.approx(50)
    assert vc.span_position(3.2e9, 3e9, 4e9) == pytest.approx(20)
    with pytest.raises(MeasureError):
        vc.span_position(3.5e9, 4e9, 3e9)


def test_overlap_picks_the_worst_pair_in_either_order():
    spans = [(1.0, 2.0), (1.5, 2.6), (2.5, 3.5)]
    assert vc.overlap_pct(spans) == (pytest.approx(10.0), 1)
    spans = [(1.0, 2.0), (1.9, 3.0), (2.5, 3.5)]
    assert vc.overlap_pct(spans) == (pytest.approx(10.0), 0)


def test_overlap_of_a_gap_is_negative():
    share, pair = vc.overlap_pct([(1.0, 2.0), (2.5, 3.5)])
    assert share == pytest.approx(-50.0)
    with pytest.raises(MeasureError):
        vc.overlap_pct([(1.0, 2.0)])


def test_mid_voltage_of_a_falling_line():
    v = [0.15, 0.25, 0.35, 0.45, 0.55]
    f = [4.0e9, 3.8e9, 3.6e9, 3.4e9, 3.2e9]
    assert vc.mid_voltage(v, f) == pytest.approx(0.35)
    f = [4.0e9, 3.9e9, 3.8e9, 3.4e9, 3.2e9]
    assert vc.mid_voltage(v, f) == pytest.approx(0.40)


def test_mid_voltage_rejects_a_rising_or_garbled_curve():
    with pytest.raises(MeasureError):
        vc.mid_voltage([0.15, 0.35, 0.55], [3e9, 3.5e9, 4e9])
    with pytest.raises(MeasureError):
        vc.mid_voltage([0.15, 0.35, 0.55], [4e9, np.nan, 3e9])
    with pytest.raises(MeasureError):
        vc.mid_voltage([0.15, 0.35], [4e9, 3.5e9, 3e9])


def test_kvco_sign_and_size():
    v = [0.15, 0.35, 0.39, 0.55]
    f = [4.0e9, 3.6e9, 3.52e9, 3.2e9]
    assert vc.kvco(v, f, 0.35, 0.04) == pytest.approx(-2e9)
    with pytest.raises(MeasureError):
        vc.kvco(v, f, 0.30, 0.04)


def rising_bands(step=0.25e9, low=1.5e9):
    return {b: low + step * b for b in range(16)}


def test_bracket_below_the_first_coarse_band_at_or_above():
    print("bracket bands for targets between coarse bands")
    freqs = rising_bands()
    coarse = {b: freqs[b] for b in vc.COARSE_BANDS}
    assert vc.bracket_bands(coarse, freqs[9] + 0.1e9) == [8, 9, 10]
    assert vc.bracket_bands(coarse, freqs[7]) == [4, 5, 6]
    assert vc.bracket_bands(coarse, 1.0e9) == [0, 1, 2]
    assert vc.bracket_bands(coarse, 9.0e9) == []


def test_coarse_and_bracket_find_the_nearest_band_of_a_full_survey():
    print("nearest band from coarse survey and bracket against all 16")
    freqs = rising_bands()
    for target in np.linspace(1.2e9, 6.0e9, 97):
        survey = {b: freqs[b] for b in vc.COARSE_BANDS}
        survey.update({b: freqs[b] for b in vc.bracket_bands(survey, target)})
        full = int(np.argmin([abs(freqs[b] - target) for b in range(16)]))
        assert vc.nearest_band(survey, target) == full


def test_survey_fails_on_bands_that_do_not_rise():
    print("coarse survey with a falling band")
    freqs = rising_bands()
    coarse = {b: freqs[b] for b in vc.COARSE_BANDS}
    coarse[11] = coarse[7] - 1e6
    with pytest.raises(MeasureError):
        vc.bracket_bands(coarse, 3e9)
    with pytest.raises(MeasureError):
        vc.nearest_band({3: 2e9, 4: 1.9e9}, 2e9)
    with pytest.raises(MeasureError):
        vc.bracket_bands({3: 2e9, 7: 3e9}, 2.5e9)
    with pytest.raises(MeasureError):
        vc.nearest_band({}, 2e9)


def test_settled_level_reads_the_final_value():
    print("preset settling to 0.33 V with a 20 ns time constant")
    t = np.arange(0, 400e-9, 0.2e-9)
    v = 0.33 * (1 - np.exp(-t / 20e-9))
    assert vc.settled_level(t, v) == pytest.approx(0.33, abs=1e-6)
    assert vc.settled_level(t, 2 * v) == pytest.approx(0.66, abs=1e-6)


def test_settled_level_fails_while_moving_or_garbled():
    t = np.arange(0, 400e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        vc.settled_level(t, 0.33 * (1 - np.exp(-t / 200e-9)))
    with pytest.raises(MeasureError):
        vc.settled_level(t[:100], np.full(100, 0.33))
    bad = np.full(t.size, 0.33)
    bad[-3] = np.nan
    with pytest.raises(MeasureError):
        vc.settled_level(t, bad)


def test_span_power_of_known_currents():
    print("supply power of 1 mA then 2 mA at 0.7 V")
    t = np.arange(0, 2e-9, 1e-12)
    i = np.where(t < 1e-9, -1e-3, -2e-3)
    powers = vc.span_power(t, i, 0.7, [(0.0, 1e-9), (1e-9, 2e-9)], settle=0.1e-9)
    assert powers == pytest.approx([0.7e-3, 1.4e-3], rel=1e-3)
    with pytest.raises(MeasureError):
        vc.span_power(t, i[:-1], 0.7, [(0.0, 1e-9)])
    with pytest.raises(MeasureError):
        vc.span_power(t, i, 0.7, [(3e-9, 4e-9)])


def test_overlap_in_range_counts_only_the_pairs_that_carry_it():
    print("overlap of pairs inside 2 to 4 GHz, the worst pair first and last")
    spans = [(1.0e9, 1.5e9), (1.48e9, 1.98e9), (1.9e9, 2.6e9), (2.5e9, 3.3e9), (3.2e9, 4.5e9),
             (4.3e9, 6.0e9), (5.95e9, 7.0e9)]
    least, most = vc.overlap_in_range(spans, 2e9, 4e9)
    assert least == pytest.approx(100 * 0.1 / 0.8)
    assert most == pytest.approx(100 * 0.08 / 0.5)
    spans[2] = (1.95e9, 2.6e9)
    least, most = vc.overlap_in_range(spans, 2e9, 4e9)
    assert least == pytest.approx(100 * 0.03 / 0.5)
    assert most == pytest.approx(100 * 0.2 / 1.3)


def test_overlap_in_range_fails_without_bands_or_range():
    with pytest.raises(MeasureError):
        vc.overlap_in_range([(5e9, 6e9), (5.5e9, 7e9)], 2e9, 4e9)
    with pytest.raises(MeasureError):
        vc.overlap_in_range([(1e9, 2e9), (1.5e9, 3e9)], 4e9, 2e9)
    with pytest.raises(MeasureError):
        vc.overlap_in_range([(2e9, 2e9), (1.5e9, 3e9)], 2e9, 4e9)


def test_kvco_at_frequency_of_known_lines():
    print("gain at 4 GHz on lines of -2 and -4 GHz/V")
    v = [0.25, 0.30, 0.35, 0.40, 0.45]
    f = [4.2e9, 4.1e9, 4.0e9, 3.9e9, 3.8e9]
    gain, where = vc.kvco_at_frequency(v, f, 4.05e9)
    assert gain == pytest.approx(-2e9)
    assert where == pytest.approx(0.325)
    gain, _ = vc.kvco_at_frequency(v, [4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.6e9], 4.05e9)
    assert gain == pytest.approx(-4e9)


def test_kvco_at_frequency_takes_the_segment_that_holds_the_target():
    print("gain of a bent curve on either side of the bend")
    v = [0.25, 0.35, 0.45]
    f = [4.3e9, 4.0e9, 3.9e9]
    assert vc.kvco_at_frequency(v, f, 4.1e9)[0] == pytest.approx(-3e9)
    assert vc.kvco_at_frequency(v, f, 3.95e9)[0] == pytest.approx(-1e9)
    assert vc.kvco_at_frequency(v[::-1], f[::-1], 4.1e9)[0] == pytest.approx(-3e9)


def test_kvco_at_frequency_fails_outside_or_on_a_bad_curve():
    v = [0.25, 0.35, 0.45]
    with pytest.raises(MeasureError):
        vc.kvco_at_frequency(v, [4.3e9, 4.0e9, 3.9e9], 4.5e9)
    with pytest.raises(MeasureError):
        vc.kvco_at_frequency(v, [3.9e9, 4.0e9, 4.3e9], 4.1e9)
    with pytest.raises(MeasureError):
        vc.kvco_at_frequency(v, [4.3e9, np.nan, 3.9e9], 4.1e9)


def test_band_for_frequency_is_the_nearest_at_the_start_voltage():
    freqs = [1.5e9 + 0.25e9 * b for b in range(16)]
    assert vc.band_for_frequency(freqs, 4.0e9) == 10
    assert vc.band_for_frequency(freqs, 4.1e9) == 10
    assert vc.band_for_frequency(freqs, 4.2e9) == 11
    assert vc.band_for_frequency(freqs, 1.0e9) == 0
    with pytest.raises(MeasureError):
        vc.band_for_frequency(freqs[::-1], 4.0e9)
    with pytest.raises(MeasureError):
        vc.band_for_frequency([], 4.0e9)


def test_band_bits_rise_with_the_supply():
    spans = vc.step_schedule(2, start=1e-9, hold=1e-9)
    points = vc.ramped(vc.staircase([0.7, 0.0], spans))
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((vc.RAMP_TIME, 0.7))
    times = [p[0] for p in points]
    assert times == sorted(times)


def test_loads_carry_junction_geometry():
    for line in vc.load_lines():
        if line.startswith("N"):
            for name in ("asej", "adej", "psej", "pdej"):
                assert f"{name}=" in line


def shifted_phases(period, stop, shifts, step=0.25e-12, rise=10e-12):
    """Eight phases as eight_phases gives them, with phase k moved later by shifts[k]."""
    t = np.arange(0, stop, step)
    waves = []
    for k in range(8):
        phase = np.mod(t - k * period / 8 - shifts.get(k, 0.0), period)
        waves.append(0.7 * (np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)))
    return t, waves


def test_phase_shares_of_known_shifts():
    print("phase shares of a 4 GHz ring with ph3 late and ph6 early")
    t, waves = shifted_phases(250e-12, 3e-9, {3: 5e-12, 6: -2e-12})
    shares, freq = vc.phase_shares(t, waves, 0.35, 0.5e-9, 2.9e-9)
    assert freq == pytest.approx(4e9, rel=1e-4)
    assert shares[3] == pytest.approx(0.01, abs=1e-4)
    assert shares[6] == pytest.approx(-0.004, abs=1e-4)
    assert shares[0] == 0.0
    assert np.all(np.abs(shares[[1, 2, 4, 5, 7]]) < 1e-4)


def test_phase_shares_fail_on_missing_input():
    t, waves = shifted_phases(250e-12, 3e-9, {})
    with pytest.raises(MeasureError):
        vc.phase_shares(t, waves[:7], 0.35, 0.5e-9, 2.9e-9)
    with pytest.raises(MeasureError):
        vc.phase_shares(t, waves, 0.35, 2.8e-9, 2.9e-9)
    flat = [np.zeros_like(t)] + waves[1:]
    with pytest.raises(MeasureError):
        vc.phase_shares(t, flat, 0.35, 0.5e-9, 2.9e-9)


def test_selected_offsets_keep_only_the_named_devices():
    print("offsets on the stage devices alone")
    text = ("* cell\n.subckt cell a b vdd vss\n"
            "Nsp0 a b vdd vdd pmos_lvt l=40n nfin=4\n"
            "Nsn0 a b vss vss nmos_lvt l=40n nfin=4\n"
            "Nlp0 b a vdd vdd pmos_lvt l=40n nfin=2\n"
            ".ends cell\n")
    drawn = mismatch.with_mismatch(text, 3)
    kept, count = vc.selected_offsets(drawn, r"Ns[pn]\d")
    assert count == 2
    assert np.array_equal(mismatch.offsets(kept)[:2], mismatch.offsets(drawn)[:2])
    assert mismatch.offsets(kept)[2] == 0.0
    with pytest.raises(MeasureError):
        vc.selected_offsets(drawn, "Nheader")


def test_coarse_run_measures_only_what_the_sweep_lacks():
    print("coarse points between the window ends and vset")
    from benches import vco
    vctrls = [0.15, 0.331, 0.55]
    curve, missing = vco.coarse_points(vctrls, [4.6e9, 4.0e9, 3.4e9], [0.15, 0.25, 0.35, 0.45, 0.55])
    assert missing == [0.25, 0.35, 0.45]
    assert curve == {0.15: 4.6e9, 0.331: 4.0e9, 0.55: 3.4e9}
    curve, missing = vco.coarse_points(vctrls, [4.6e9, 4.0e9, 3.4e9], [0.15, 0.331, 0.55])
    assert missing == []
    with pytest.raises(MeasureError):
        vco.coarse_points(vctrls, [4.6e9, 4.0e9], [0.15, 0.25])


def test_preset_ramp_has_a_corner_every_picosecond():
    print("preset supply ramp corners")
    points = vc.ramp_corners(0.735)
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    assert times[-1] == pytest.approx(vc.RAMP_TIME)
    assert np.allclose(np.diff(times), 1e-12)
    assert levels[0] == 0 and levels[-1] == pytest.approx(0.735)
    assert np.allclose(np.diff(levels), 0.735 / (times.size - 1))


def test_frequency_averages_the_phases_and_ignores_their_spacing():
    print("2.5 GHz with phase k late by k*3 ps, over 1.3 cycles; one phase 0.4 ps off in its last edge")
    period, step = 400e-12, 0.1e-12
    t = np.arange(0, 2e-9, step)
    waves = []
    for k in range(8):
        phase = np.mod(t - k * period / 8 - 3e-12 * k, period)
        waves.append(0.7 * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - period / 2) / 10e-12, 0, 1)))
    span = [(0.6e-9, 1.12e-9)]
    assert vc.frequencies(t, waves, 0.35, span, 0.0)[0] == pytest.approx(2.5e9, rel=1e-4)
    late = t >= 1.0e-9
    waves[5] = np.where(late, np.interp(t - 0.4e-12, t, waves[5]), waves[5])
    shifted = vc.frequencies(t, waves, 0.35, span, 0.0)[0]
    # phase 5 alone would read 0.1 % low; the mean over phases 4 and 5, the two with two edges, half that
    assert 1 - shifted / 2.5e9 == pytest.approx(0.4e-12 / 800e-12, rel=0.05)


def test_power_takes_a_settling_time_a_span():
    print("10 uA for 1 ns, then 20 uA: a settling time of 0.2 ns and then 1.2 ns a span")
    t = np.linspace(0, 3e-9, 3001)
    i = np.where(t < 1e-9, -10e-6, -20e-6)
    spans = [(0.0, 1e-9), (0.0, 3e-9)]
    assert vc.span_power(t, i, 0.7, spans, [0.2e-9, 1.2e-9]) == pytest.approx([7e-6, 14e-6], rel=1e-3)
    with pytest.raises(MeasureError):
        vc.span_power(t, i, 0.7, spans, [0.2e-9])
