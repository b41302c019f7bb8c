# Flying adder model and measure tests

import numpy as np
import pytest

from peafly import fa_measure as fm
from peafly.measure import MeasureError, pulses


def periods_and_highs(a_edges, b_edges, after=0):
    a = np.asarray(a_edges)
    b = np.asarray(b_edges)
    a = a[a >= after]
    highs = [b[b > t][0] - t for t in a[:-1]]
    return np.diff(a), np.array(highs)


def test_high_steps_follow_the_table():
    print("checking the duty table")
    assert fm.high_steps(16, 0) == 8
    assert fm.high_steps(16, 7) == 1
    assert fm.high_steps(17, 3) == 5
    assert fm.high_steps(64, 0) == 32
    for bad in ((15, 0), (65, 0), (16, 8), (16.5, 0)):
        with pytest.raises(MeasureError):
            fm.high_steps(*bad)


@pytest.mark.parametrize("freq,dmode", [(16, 0), (16, 7), (17, 2), (23, 5), (30, 0), (41, 6), (64, 0), (64, 7)])
def test_model_holds_period_and_high_time(freq, dmode):
    print(f"checking FREQ {freq}, Dmode {dmode}")
    a, b, _ = fm.simulate(200, loads=[(5, freq, dmode)])
    per, high = periods_and_highs(a, b, after=a[4])
    assert np.all(per == freq)
    assert np.all(high == fm.high_steps(freq, dmode))


def test_model_starts_from_reset_at_freq_16():
    print("checking the first edges after reset")
    a, b, _ = fm.simulate(20)
    assert np.all(np.diff(a) == 16)
    assert np.all(b - a[: b.size] == 8)
    later, _, _ = fm.simulate(20, release=37)
    assert later[0] > a[0]
    assert (later[0] - a[0]) % 8 == 0


@pytest.mark.parametrize("old,new", [((64, 0), (16, 0)), ((30, 0), (16, 0)), ((16, 0), (16, 7)),
                                     ((16, 7), (16, 0)), ((16, 0), (64, 0)), ((17, 1), (33, 7)),
                                     ((18, 3), (16, 7)), ((23, 7), (64, 7))])
def test_model_changes_within_two_cycles_without_runts(old, new):
    print(f"checking {old} to {new} at every arrival step")
    for arrival in np.arange(400, 400 + 2 * old[0], 0.5):
        a, b, acks = fm.simulate(140, loads=[(10, *old), (arrival, *new)])
        assert acks, "no ack"
        widths = [w for w in pulses(a, b) if w[0] > 60]
        assert fm.runt_count(widths, fm.runt_limit(old, new), 0.5) == 0
        cycles = fm.settle_count(a.astype(float), arrival, new[0], 0.01, falls=b.astype(float),
                                 new_high=fm.high_steps(*new))
        assert cycles <= (2 if old[0] >= 19 else 3)
        # the output stays a clock: every B edge lies between two A edges
        per, high = periods_and_highs(a, b, after=a[4])
        assert np.all(high > 0) and np.all(high < per)


def test_runt_count_counts_only_short_pulses():
    print("checking runt counts")
    widths = [(0, 8.0, 1), (8, 8.0, 0), (16, 1.0, 1), (17, 7.0, 0)]
    assert fm.runt_count(widths, 8.0, 0.5) == 2
    assert fm.runt_count(widths, 1.0, 0.5) == 0
    assert fm.runt_count(widths[::-1], 8.0, 0.5) == 2
    assert fm.runt_limit((16, 0), (16, 7)) == 1
    assert fm.runt_limit((16, 7), (16, 0)) == 1
    assert fm.runt_limit((64, 0), (16, 0)) == 8
    assert fm.runt_limit((16, 0), (64, 0)) == 8
    with pytest.raises(MeasureError):
        fm.runt_count([], 8.0, 0.5)


def test_classified_duty_finds_each_dmode():
    print("checking classification of periods by Dmode")
    period = 500e-12
    rises, falls = [], []
    t = 0.0
    for dmode in range(8):
        for _ in range(2):
            high = fm.high_steps(16, dmode) * period / 16 + (dmode - 3) * 0.1e-12
            rises.append(t)
            falls.append(t + high)
            t += period
    rises.append(t)
    found = fm.duty_by_dmode(np.array(rises), np.array(falls), 16, period)
    assert sorted(found) == list(range(8))
    for dmode, errors in found.items():
        assert len(errors) == 2
        assert np.allclose(errors, (dmode - 3) * 0.1e-12 / period, atol=1e-9)
    with pytest.raises(MeasureError):
        fm.duty_by_dmode(np.array(rises), np.array(falls) + 16e-12, 16, period)
    # 9 ps short at Dmode 7 still counts as Dmode 7
    found = fm.duty_by_dmode(np.array(rises), np.array(falls) - 9e-12, 16, period)
    assert np.allclose(found[7], (0.4e-12 - 9e-12) / period, atol=1e-6)


def test_duty_statistics_mean_sigma_and_worst_in_both_orders():
    print("checking mean and sigma over runs")
    errors = {0: [0.001, 0.003, 0.002], 7: [-0.004, -0.004, -0.004]}
    stats, worst = fm.duty_statistics(errors)
    assert stats[0][0] == pytest.approx(0.002)
    assert stats[0][1] == pytest.approx(0.001)
    assert stats[7] == pytest.approx((-0.004, 0.0))
    assert worst == pytest.approx(0.005)
    _, worst_swapped = fm.duty_statistics({7: errors[0], 0: errors[7]})
    assert worst_swapped == pytest.approx(0.005)
    with pytest.raises(MeasureError):
        fm.duty_statistics({0: [0.001]})
    with pytest.raises(MeasureError):
        fm.duty_statistics({0: [0.001, float("nan")]})
    with pytest.raises(MeasureError):
        fm.duty_statistics({})


def test_settle_count_known_answer_and_failure():
    print("checking settle counts")
    old = np.arange(0, 6) * 2000e-12
    new = old[-1] + np.cumsum([1200e-12, 500e-12, 500e-12, 500e-12, 500e-12])
    rises = np.concatenate([old, new])
    assert fm.settle_count(rises, old[-2] + 100e-12, 500e-12, 5e-12) == 2
    assert fm.settle_count(rises, old[-1] + 100e-12, 500e-12, 5e-12) == 1
    with pytest.raises(MeasureError):
        fm.settle_count(rises, old[-1] + 100e-12, 2000e-12, 5e-12)
    with pytest.raises(MeasureError):
        fm.settle_count(rises, -1.0, 500e-12, 5e-12)
    index = np.arange(rises.size)
    falls = rises + np.where(index < 6, 1000e-12, np.where(index == 6, 100e-12, 250e-12))
    assert fm.settle_count(rises, old[-1] + 100e-12, 500e-12, 5e-12, falls=falls, new_high=250e-12) == 2
    with pytest.raises(MeasureError):
        fm.settle_count(rises, old[-1] + 100e-12, 500e-12, 5e-12, new_high=250e-12)


def test_late_load_at_freq_16_on_phase_7_takes_three_cycles():
    print("checking the known late-load window")
    # FREQ 23 walks path A back one phase a period; switch to 16 once it sits on phase 7
    for switch in range(30, 200):
        a, _, _ = fm.simulate(140, loads=[(10, 23, 0), (switch, 16, 0)])
        settled = a[a > 300]
        if np.all(settled % 8 == 7):
            break
    else:
        pytest.fail("path A never settled on phase 7")
    edge = settled[0]

    def cycles(arrival):
        loads = [(10, 23, 0), (switch, 16, 0), (arrival, 16, 7)]
        a, b, _ = fm.simulate(140, loads=loads)
        return fm.settle_count(a.astype(float), arrival, 16, 0.01, falls=b.astype(float), new_high=1)

    assert cycles(edge - 2) == 3
    assert cycles(edge - 6) <= 2
    assert cycles(edge + 1) <= 2


def test_write_is_decided_in_a_commit_cycle_and_acked_after_it():
    print("checking the write decision and the ack")
    # a load sampled at the edge into a commit cycle is written at the commit edge
    state = fm.Controller(count_a=2).step(1, fm.Words.of(16, 7))
    assert state.sync == 1 and state.count_a == 1 and state.write == 1 and state.ack == 0
    state = state.step(1, fm.Words.of(16, 7))
    assert state.words == fm.Words.of(16, 7) and state.ack == 1 and state.write == 0
    assert state.count_b == 0 and state.select_b == 1

    # a load sampled at the edge into a fire cycle waits for the next commit
    state = fm.Controller(count_a=1).step(1, fm.Words.of(16, 7))
    assert state.sync == 1 and state.write == 0 and state.words == fm.Words.of(16, 0)


def test_reset_leaves_ack_equal_to_load():
    print("checking a release with load high")
    a, b, acks = fm.simulate(40, loads=[(-30, 30, 2)], release=0)
    assert acks == []
    per, high = periods_and_highs(a, b, after=a[0])
    assert np.all(per == 16) and np.all(high == 8)


def test_dmode_sweep_gives_two_periods_at_every_release_phase():
    print("checking the duty sweep's load offsets")
    offsets, latest = fm.dmode_sweep(53, 32, lead=3.2, skip=1)
    assert offsets == [53, 85, 117, 149, 181, 213, 245]
    assert 245 + 32 < latest < 245 + 96
    for early_or_late in (49, 57):
        with pytest.raises(MeasureError):
            fm.dmode_sweep(early_or_late, 32, lead=3.2, skip=1)
    with pytest.raises(MeasureError):
        fm.dmode_sweep(53, 16, lead=3.2, skip=1)
    with pytest.raises(MeasureError):
        fm.dmode_sweep(53, 32, lead=3.2)


def test_dmode_sweep_with_the_first_period_counted():
    print("checking the duty sweep's load offsets with no period left out")
    offsets, latest = fm.dmode_sweep(37, 32, lead=3.2)
    assert offsets == [37, 69, 101, 133, 165, 197, 229]
    assert 229 + 32 < latest < 229 + 96
    for early_or_late in (33, 41):
        with pytest.raises(MeasureError):
            fm.dmode_sweep(early_or_late, 32, lead=3.2)


def test_ack_margin_known_answer_and_unacked_load():
    print("checking the margin from an ack to the next word change")
    loads = [(100, 16, 7), (140, 16, 0), (200, 16, 3)]
    assert fm.ack_margin(loads, [115, 163, 219], 8) == 17
    assert fm.ack_margin(loads[::-1], [115, 163, 219], 8) == 17
    assert fm.ack_margin(loads, [115, 131, 219], 8) == -27
    assert fm.ack_margin(loads, [131, 190, 219], 8) == 1
    with pytest.raises(MeasureError):
        fm.ack_margin(loads, [115], 8)


def test_model_settle_in_and_out_of_the_freq_17_window():
    print("checking the model's count at FREQ 17 with A on phase 6")
    start = [(10, 30, 0), (224, 17, 0)]
    a, _, _ = fm.simulate(100, loads=start)
    edge = int(a[(a > 250) & (a % 8 == 6)][0])
    assert fm.model_settle([*start, (edge - 0.5, 16, 0)])[0] == 3
    assert fm.model_settle([*start, (edge - 6, 16, 0)])[0] == 2
    assert fm.model_settle([*start, (edge - 0.5, 16, 0)], late=1.5)[0] == 2
    assert fm.model_settle([*start, (edge + 1, 16, 0)])[0] == 2
    assert fm.model_settle([*start, (edge + 1, 16, 0)], delay=1.8)[0] == 3
    count, closing = fm.model_settle([*start, (edge - 0.5, 16, 0)], hold=2)
    assert closing == edge + 2 * 17 + 2 * 16
    assert fm.model_settle([*start, (edge - 0.5, 16, 0)], hold=3)[1] == closing + 16
    with pytest.raises(MeasureError):
        fm.model_settle([])
    with pytest.raises(MeasureError):
        fm.model_settle([(-50, 16, 0)])


def sweep_edges(step=31.25e-12, lag=2.5, error=None):
    """Output edges of a Dmode 0 to 7 sweep at FREQ 16, two periods each, and the model's A edges."""
    error = error or (lambda index: 0.0)
    a_edges = np.arange(17) * 16 * step + 1e-9
    dmodes = [d for d in range(8) for _ in range(2)]
    rises = a_edges + lag * step
    falls = np.array([r + (8 - d) * step + error(i) for i, (r, d) in enumerate(zip(rises, dmodes))])
    return rises, falls, a_edges, dmodes


def test_duty_by_period_keeps_an_alternating_error_whole():
    print("checking an 8 ps error on every other period")
    step = 31.25e-12
    rises, falls, a_edges, dmodes = sweep_edges(step, error=lambda i: 8e-12 if i % 2 else 0.0)
    found = fm.duty_by_period(rises, falls, a_edges, dmodes, 16, step)
    for d in range(8):
        assert found[d][0] == pytest.approx(0.0, abs=1e-9)
        assert found[d][1] == pytest.approx(0.016, abs=1e-6)

    # the error on the even periods lands there, not on the odd ones
    rises, falls, a_edges, dmodes = sweep_edges(step, error=lambda i: -8e-12 if i % 2 == 0 else 0.0)
    found = fm.duty_by_period(rises, falls, a_edges, dmodes, 16, step)
    assert found[3][0] == pytest.approx(-0.016, abs=1e-6)
    assert found[3][1] == pytest.approx(0.0, abs=1e-9)

    # the worst over draws picks the odd periods here, in either order of the keys
    errors = {(3, 0): [0.0, 0.001, -0.001], (3, 1): [0.016, 0.017, 0.015]}
    _, worst = fm.duty_statistics(errors)
    assert worst == pytest.approx(0.016 + 3 * 0.001)
    _, worst = fm.duty_statistics(dict(reversed(list(errors.items()))))
    assert worst == pytest.approx(0.016 + 3 * 0.001)


def test_duty_by_period_fails_on_a_wrong_or_missing_period():
    print("checking wrong and missing periods")
    step = 31.25e-12
    rises, falls, a_edges, dmodes = sweep_edges(step)

    # a high time one step long is the wrong Dmode
    bad = falls.copy()
    bad[5] += step
    with pytest.raises(MeasureError):
        fm.duty_by_period(rises, bad, a_edges, dmodes, 16, step)

    # a lost output edge
    with pytest.raises(MeasureError):
        fm.duty_by_period(np.delete(rises, 7), falls, a_edges, dmodes, 16, step)

    # the first period left out, then Dmode 0 lacks its even one
    with pytest.raises(MeasureError):
        fm.duty_by_period(rises, falls, a_edges, dmodes, 16, step, skip=1)

    # a late first period after the release is left out with skip, and only then
    early = a_edges[0] - 16 * step
    rises3 = np.insert(rises, 0, early + 4.5 * step)
    falls3 = np.insert(falls, 0, early + 4.5 * step + 6 * step)
    edges3 = np.insert(a_edges, 0, early)
    found = fm.duty_by_period(rises3, falls3, edges3, [0] + dmodes, 16, step, skip=1)
    assert found[0][1] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        fm.duty_by_period(rises3, falls3, edges3, [0] + dmodes, 16, step)

    # a run cut short leaves Dmode 7 without its odd period
    with pytest.raises(MeasureError):
        fm.duty_by_period(rises[:-2], falls[:-2], a_edges, dmodes, 16, step)
    with pytest.raises(MeasureError):
        fm.duty_by_period([], [], a_edges, dmodes, 16, step)


def test_check_acks_known_delay_and_faults():
    print("checking the ack check")
    step = 31.25e-12
    expected = np.array([1e-9, 2e-9, 3e-9])
    assert fm.check_acks(expected + 2 * step, expected, step) == pytest.approx(2.0)
    assert fm.check_acks((expected + 2 * step)[::-1], expected, step) == pytest.approx(2.0)

    # on the wrong clock phase, a cycle late, one missing, one extra, or one off by 1.5 steps
    for toggles in (expected - 2 * step, expected + 10 * step, expected[:2] + 2 * step,
                    np.append(expected + 2 * step, 4e-9), expected + np.array([2, 2, 3.6]) * step):
        with pytest.raises(MeasureError):
            fm.check_acks(toggles, expected, step)
    with pytest.raises(MeasureError):
        fm.check_acks([], [], step)


def test_phase_spacing_and_spread():
    print("checking the VCO phase spacing")
    period = 250e-12
    ph0 = np.arange(10) * period
    shift = {3: 2e-12, 6: -1e-12}
    phases = [ph0] + [ph0 + k * period / 8 + shift.get(k, 0.0) for k in range(1, 8)]
    errors = fm.phase_spacing(phases, 0.0, ph0[-1])
    assert errors[0] == 0.0
    assert errors[3] == pytest.approx(2e-12)
    assert errors[6] == pytest.approx(-1e-12)
    assert errors[1] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(MeasureError):
        fm.phase_spacing(phases[:7], 0.0, ph0[-1])
    with pytest.raises(MeasureError):
        fm.phase_spacing([ph0] + [np.array([])] * 7, 0.0, ph0[-1])

    draws = np.zeros((4, 8))
    draws[:, 2] = [0.01, -0.01, 0.01, -0.01]
    draws[:, 5] = [0.02, -0.02, 0.02, -0.02]
    assert fm.phase_spread(draws) == pytest.approx(3 * np.std([0.02, -0.02, 0.02, -0.02], ddof=1))
    assert fm.phase_spread(draws[:, [0, 1, 5, 3, 4, 2, 6, 7]]) == pytest.approx(fm.phase_spread(draws))
    with pytest.raises(MeasureError):
        fm.phase_spread(draws[:1])


def test_phase_grid_follows_the_edges():
    print("checking the phase grid")
    edges = 1e-9 + np.arange(20) * 250e-12
    grid = fm.PhaseGrid(edges, after=1.1e-9)
    assert grid.step == pytest.approx(31.25e-12)
    assert grid.steps(1.25e-9) == pytest.approx(0.0)
    assert grid.steps(1.25e-9 + 3 * 31.25e-12) == pytest.approx(3.0)
    assert grid.times([8, 12]) == pytest.approx([1.5e-9, 1.625e-9])
    with pytest.raises(MeasureError):
        grid.times([1000])
    with pytest.raises(MeasureError):
        fm.PhaseGrid(edges[:3])
