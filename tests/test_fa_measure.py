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


LAGS = (2.7, 3.4, 4.6, 5.4)
SWEEP_FREQS = (*range(16, 25), 64)


@pytest.mark.parametrize("freq,dmode", [(16, 0), (16, 7), (17, 2), (23, 5), (30, 0), (41, 6), (64, 0), (64, 7)])
def test_model_holds_period_and_high_time(freq, dmode):
    print(f"checking FREQ {freq}, Dmode {dmode}")
    a, b, _, _ = fm.simulate(200, loads=[(5, freq, dmode)], lag=3.4)
    per, high = periods_and_highs(a, b, after=a[4])
    assert np.all(per == freq)
    assert np.all(high == fm.high_steps(freq, dmode))


def test_model_starts_from_reset_at_freq_16():
    print("checking the first edges after reset")
    a, b, c, acks = fm.simulate(20, lag=3.4)
    assert a[0] == 40 and np.all(np.diff(a) == 16)
    assert np.all(b - a[: b.size] == 8)
    assert np.array_equal(c, a - fm.COMMIT_LEAD) and acks == []
    assert fm.simulate(20, release=37, lag=3.4)[0][0] == 80

    # a release on a ck3 edge is taken by it, and one just after waits a cycle
    assert fm.simulate(20, release=35, lag=3.4)[0][0] == 72
    assert fm.simulate(20, release=35.1, lag=3.4)[0][0] == 80


def test_model_needs_a_lag_and_legal_words():
    print("checking the model's inputs")
    with pytest.raises(TypeError):
        fm.simulate(20)
    for lag in (0, -1.0, 10, 12.5):
        with pytest.raises(MeasureError):
            fm.simulate(20, lag=lag)
    for words in ((15, 0), (16, 8), (17.5, 0)):
        with pytest.raises(MeasureError):
            fm.simulate(20, loads=[(40, *words)], lag=3.4)
    with pytest.raises(MeasureError):
        fm.simulate(20, release=50, fall=40, lag=3.4)


@pytest.mark.parametrize("lag", [2.7, 5.4])
def test_a_load_is_sampled_at_the_output_rise(lag):
    print(f"checking where a load is sampled with an output lag of {lag} steps")
    # A fires at 40, 56, 72, 88 from reset, and the output rises lag steps later
    rise = 72 + lag
    for arrival in (rise - 0.5, rise):
        a, b, c, acks = fm.simulate(40, loads=[(arrival, 17, 3)], lag=lag)
        assert list(a[:6]) == [40, 56, 72, 88, 105, 122]
        assert b[3] - a[3] == 5 and b[2] - a[2] == 8
        assert 80 in c and acks == [88 + lag]
    a, b, _, acks = fm.simulate(40, loads=[(rise + 0.5, 17, 3)], lag=lag)
    assert list(a[:6]) == [40, 56, 72, 88, 104, 121]
    assert b[3] - a[3] == 8 and b[4] - a[4] == 5
    assert acks == [104 + lag]


@pytest.mark.parametrize("old,new", [((64, 0), (16, 0)), ((30, 0), (16, 0)), ((16, 0), (16, 7)),
                                     ((16, 7), (16, 0)), ((16, 0), (64, 0)), ((17, 1), (33, 7)),
                                     ((18, 3), (16, 7)), ((23, 7), (64, 7))])
def test_model_changes_within_two_cycles_without_runts(old, new):
    print(f"checking {old} to {new} at every arrival step")
    for arrival in np.arange(400, 400 + 2 * old[0], 0.5):
        a, b, _, acks = fm.simulate(140, loads=[(10, *old), (arrival, *new)], lag=3.4)
        assert len(acks) == 2, "no ack"
        rises, falls = a + 3.4, b + 3.4
        widths = [w for w in pulses(rises, falls) if w[0] > 60]
        assert fm.runt_count(widths, fm.runt_limit(old, new), 0.5) == 0
        cycles = fm.settle_count(rises, arrival, new[0], 0.01, falls=falls, new_high=fm.high_steps(*new))
        assert cycles == 2
        # the output stays a clock: every B edge lies between two A edges
        per, high = periods_and_highs(a, b, after=a[4])
        assert np.all(high > 0) and np.all(high < per)


def sweep_changes():
    """Old and new words of the swept loads."""
    changes = [((freq, 0), (16, 7)) for freq in SWEEP_FREQS]
    changes += [((16, 0), (freq, 0)) for freq in SWEEP_FREQS if freq != 16]
    return changes + [((16, 7), (16, 0))]


def running_on_phase(old, phase, lag):
    """Loads that leave the old words running, and the index of an A edge on the given phase
    two periods after they took over. Path A first walks one phase a period at FREQ 17."""
    walk = (phase - 2 * old[0]) % fm.PHASES
    walk = 9 if walk == 1 else walk
    loads = []
    if walk:
        loads.append((40 + lag - 1, 17, 0))
    if walk or old != (16, 0):
        a, _, _, _ = fm.simulate(200, loads=loads, lag=lag)
        loads.append((a[walk] + lag - 1, *old))
    first = walk + 1
    a, _, _, _ = fm.simulate(200, loads=loads, lag=lag)
    assert a[first + 2] % fm.PHASES == phase
    return loads, first + 2


def test_every_arrival_takes_at_most_two_cycles():
    print("sweeping the arrival of a load over a whole output period")
    worst, count = 0, 0
    for lag in LAGS:
        for old, new in sweep_changes():
            for phase in range(fm.PHASES):
                loads, index = running_on_phase(old, phase, lag)
                a, _, _, _ = fm.simulate(200, loads=loads, lag=lag)
                start = a[index] + lag
                span = int(a[index]) // fm.PHASES + 6 * max(old[0], new[0]) // fm.PHASES + 8
                for arrival in start + np.arange(4 * old[0]) / 4:
                    a, b, _, acks = fm.simulate(span, loads=[*loads, (arrival, *new)], lag=lag)
                    rises, falls = a + lag, b + lag
                    cycles = fm.settle_count(rises, arrival, new[0], 0.01, falls=falls, new_high=fm.high_steps(*new))

                    # a load on the rise itself is sampled by it, so its own period is the old one
                    assert cycles == (1 if arrival == start else 2), (lag, old, new, phase, arrival)
                    widths = [w for w in pulses(rises, falls) if w[0] >= start]
                    assert fm.runt_count(widths, fm.runt_limit(old, new), 0.5) == 0
                    taken = a[a + lag >= arrival][1]
                    assert acks[-1] == taken + lag
                    worst = max(worst, cycles)
                    count += 1
    print(f"{count} arrivals, worst {worst} cycles")
    assert worst == 2


@pytest.mark.parametrize("lag", LAGS)
def test_two_loads_in_successive_periods_take_two_cycles_each(lag):
    print(f"checking a load in the output period after the previous ack, lag {lag} steps")
    for first, second in (((16, 7), (16, 0)), ((24, 0), (16, 7)), ((30, 2), (64, 0)), ((64, 0), (17, 1))):
        start = 72 + lag - 1
        _, _, _, acks = fm.simulate(120, loads=[(start, *first)], lag=lag)
        for offset in np.arange(0.25, first[0], 0.25):
            loads = [(start, *first), (acks[0] + offset, *second)]
            a, b, _, both = fm.simulate(120, loads=loads, lag=lag)
            rises, falls = a + lag, b + lag
            assert len(both) == 2 and both[0] == acks[0] and both[1] == a[5] + lag

            # the first load's words hold until the second's take over
            kept = rises[rises <= a[5] + lag]
            assert fm.settle_count(kept, start, first[0], 0.01, hold=2, falls=falls,
                                   new_high=fm.high_steps(*first)) == 2
            assert fm.settle_count(rises, loads[1][0], second[0], 0.01, falls=falls,
                                   new_high=fm.high_steps(*second)) == 2


def test_reset_leaves_ack_equal_to_load():
    print("checking a release with load toggled in reset")
    # toggles up to the ck3 edge before the release edge (3 and 11 for a release at 0) are not written
    for loads in ([(-30, 30, 2)], [(3, 30, 2)], [(-30, 30, 2), (-10, 24, 1)]):
        a, b, _, acks = fm.simulate(40, loads=loads, lag=3.4)
        assert acks == []
        per, high = periods_and_highs(a, b, after=a[0])
        assert np.all(per == 16) and np.all(high == 8)

        # ack equals load, so the next load writes once
        a, b, _, acks = fm.simulate(40, loads=[*loads, (90, 20, 1)], lag=3.4)
        assert acks == [104 + 3.4] and a[5] - a[4] == 20 and b[4] - a[4] == 9

    # toggled after the last ck3 edge that ack saw, the first commit writes
    for arrival in (3.5, 11):
        a, b, _, acks = fm.simulate(40, loads=[(arrival, 30, 2)], lag=3.4)
        assert acks == [40 + 3.4] and a[1] - a[0] == 30 and b[0] - a[0] == 13


@pytest.mark.parametrize("words", [(16, 0), (16, 7), (23, 5), (64, 0)])
def test_reset_entry_completes_the_committed_pulse_and_stops(words):
    print(f"checking rstb falls at FREQ {words[0]}, Dmode {words[1]}")
    freq, high = words[0], fm.high_steps(*words)
    free, _, _, _ = fm.simulate(200, loads=[(5, *words)], lag=3.4)
    for fall in np.arange(100, 100 + freq + 16, 0.5):
        a, b, c, _ = fm.simulate(200, loads=[(5, *words)], lag=3.4, fall=fall)
        stop = fm.release_edge(fall)
        windows = fm.PHASES * (c // fm.PHASES - 1) + fm.EDGE_PHASE
        following = a[-1] + freq - fm.COMMIT_LEAD
        assert np.all(windows < stop)
        assert fm.PHASES * (following // fm.PHASES - 1) + fm.EDGE_PHASE >= stop

        # one A and one B for every commit, and the last B is the last edge
        assert a.size == b.size == c.size
        assert np.array_equal(a, free[: a.size])
        assert np.all(b - a == high) and b[-1] > a[-1]

    # known answer: rst rises after the ck3 edge at 115, which blocks the commit at 128
    a, b, c, _ = fm.simulate(200, lag=3.4, fall=100)
    assert a[-1] == 120 and b[-1] == 128 and c[-1] == 112


def test_ack_follows_load_in_reset_after_a_fall():
    print("checking ack in reset")
    # the write at 80 is cut off by reset before its output rise, so ack follows on ck3
    a, _, c, acks = fm.simulate(40, loads=[(68, 20, 0)], lag=3.4, fall=68)
    assert c[-1] == 80 and a[-1] == 88
    assert acks == [91]
    a, _, _, acks = fm.simulate(40, loads=[(68, 20, 0), (128, 16, 0)], lag=3.4, fall=68)
    assert acks == [91, 139]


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


def test_reset_between_a_write_and_its_rise_acks_on_ck3():
    print("checking a reset that arrives between a write and its output rise")
    # FREQ 23 for three periods leaves path A on phase 5 at FREQ 16, with A at 125, 141, 157, 173
    loads = [(46, 23, 0), (108, 16, 0), (147, 16, 7)]
    a, b, c, acks = fm.simulate(60, loads=loads, lag=7, fall=153)

    # rst rises after the ck3 edge at 163, before the rise at 164 that would ack the write at 149
    assert list(a[-4:]) == [125, 141, 157, 173] and list(c[-2:]) == [149, 165]
    assert list(b[-2:]) == [158, 174]
    assert acks == [63, 132, 171]


def test_freq_17_on_phase_7_takes_two_cycles_on_both_sides_of_the_rise():
    print("checking FREQ 16 to 17 with path A on phase 7")
    # FREQ 17 walks path A from phase 0 to phase 7 in seven periods
    lag = 4.6
    walk = [(40 + lag - 1, 17, 0), (56 + 7 * 17 + lag - 1 - 17, 16, 0)]
    a, _, _, _ = fm.simulate(120, loads=walk, lag=lag)
    edge = int(a[(a > 200) & (a % fm.PHASES == 7)][0])
    assert np.all(np.diff(a[a >= edge - 32]) == 16)

    for arrival, taken in ((edge + lag - 0.5, edge + 16), (edge + lag + 0.5, edge + 32)):
        a, b, _, acks = fm.simulate(120, loads=[*walk, (arrival, 17, 0)], lag=lag)
        assert acks[-1] == taken + lag
        assert a[a > taken][0] == taken + 17 and (taken + 17) % fm.PHASES == 0
        count = fm.settle_count(a + lag, arrival, 17, 0.01, falls=b + lag, new_high=8)
        assert count == 2


def test_dmode_sweep_gives_two_periods_at_every_release_phase():
    print("checking the duty sweep's load offsets")
    offsets, latest = fm.dmode_sweep(3.4, 3.2, 11, 4)
    assert offsets == pytest.approx([41 + 3.4 + 11 + 32 * k for k in range(7)])

    # Dmode 7 closes at 301 steps less the release phase, at most just after a ph3 edge
    assert latest == pytest.approx(301 - 0.125)
    later, _ = fm.dmode_sweep(4.6, 3.2, 11, 4)
    assert later[0] - offsets[0] == pytest.approx(1.2)

    # too early for the ack margin, too late for the sampling rise, one period a Dmode, and a long lead
    for after_rise in (10, 12.5):
        with pytest.raises(MeasureError):
            fm.dmode_sweep(3.4, 3.2, after_rise, 4)
    with pytest.raises(MeasureError):
        fm.dmode_sweep(3.4, 3.2, 11, 4, hold=16)
    with pytest.raises(MeasureError):
        fm.dmode_sweep(3.4, 16, 11, 4)
    with pytest.raises(MeasureError):
        fm.dmode_sweep(11, 3.2, 11, 4)


def test_ack_margin_known_answer_and_unacked_load():
    print("checking the margin from an ack to the next word change")
    loads = [(100, 16, 7), (140, 16, 0), (200, 16, 3)]
    assert fm.ack_margin(loads, [115, 163, 219], 8) == 17
    assert fm.ack_margin(loads[::-1], [115, 163, 219], 8) == 17
    assert fm.ack_margin(loads, [115, 131, 219], 8) == -27
    assert fm.ack_margin(loads, [131, 190, 219], 8) == 1
    with pytest.raises(MeasureError):
        fm.ack_margin(loads, [115], 8)


def test_model_settle_counts_from_the_output_rise():
    print("checking the model's count against the output rise")
    # FREQ 30 from the release: A at 40, 70, 100, 130, 160
    start = [(10, 30, 0)]
    rise = 130 + 3.4
    assert fm.model_settle([*start, (rise - 0.5, 16, 0)], lag=3.4)[0] == 2
    assert fm.model_settle([*start, (rise, 16, 0)], lag=3.4)[0] == 1
    count, closing = fm.model_settle([*start, (rise - 0.5, 16, 0)], hold=2, lag=3.4)
    assert closing == 130 + 30 + 2 * 16
    assert fm.model_settle([*start, (rise - 0.5, 16, 0)], hold=3, lag=3.4)[1] == closing + 16

    # late moves the arrival past the rise, and a longer lag moves the rise past the arrival
    assert fm.model_settle([*start, (rise - 0.5, 16, 0)], late=1.0, lag=3.4) == (2, closing + 30)
    assert fm.model_settle([*start, (rise + 0.5, 16, 0)], lag=3.4) == (2, closing + 30)
    assert fm.model_settle([*start, (rise + 0.5, 16, 0)], lag=5.4) == (2, closing)
    with pytest.raises(MeasureError):
        fm.model_settle([], lag=3.4)
    with pytest.raises(MeasureError):
        fm.model_settle([(-50, 16, 0)], lag=3.4)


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
    assert fm.check_acks(expected + np.array([1.5, 2.5, 2.0]) * step, expected, step) == pytest.approx(2.0)

    # before the rise, a period late, one missing, one extra, or one off by 1.5 steps
    for toggles in (expected - 2 * step, expected + 16 * step, expected[:2] + 2 * step,
                    np.append(expected + 2 * step, 4e-9), expected + np.array([2, 2, 3.6]) * step):
        with pytest.raises(MeasureError):
            fm.check_acks(toggles, expected, step)
    with pytest.raises(MeasureError):
        fm.check_acks([], [], step)

    # the window is 4 steps wide after the rise
    assert fm.ACK_WINDOW[1] - fm.ACK_WINDOW[0] == 4
    with pytest.raises(MeasureError):
        fm.check_acks(expected + 4.5 * step, expected, step)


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
