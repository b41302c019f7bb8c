# Switching bench measures and schedule

import numpy as np
import pytest

from benches import switching
from peafly import fa_measure as fm
from peafly.measure import MeasureError

STEP = 31.25e-12
LEAD = switching.WORD_LEAD / STEP
CORNER_LAGS = (2.7, 3.4, 4.6, 5.4)


def edges(periods, highs, start=1e-9):
    """Output rises and falls for the given periods and high times, in phase steps."""
    rises = start + np.concatenate([[0], np.cumsum(periods)]) * STEP
    falls = rises[:-1] + np.array(highs) * STEP
    return rises, falls


def test_heal_counts_the_wrong_periods_before_the_clock_holds():
    print("checking the count of wrong periods from a corrupted start")
    rises, falls = edges([16] * 6, [8] * 6)
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 0

    # an inverted first period and a short second one, then the right clock
    rises, falls = edges([16, 9, 16, 16, 16, 16], [12, 1, 8, 8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 2
    rises, falls = edges([16, 16, 9, 16, 16, 16], [8, 8, 1, 8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 3

    # a rise before the release is left out
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP, begin=rises[3] - STEP) == 0

    # four rises: a clean start, one wrong period, and two wrong ones that cannot show healing
    rises, falls = edges([16, 16, 16], [8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 0
    rises, falls = edges([12, 16, 16], [4, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == 1
    rises, falls = edges([12, 12, 16], [4, 4, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == switching.NEVER

    # a clock that never settles, and a run too short to tell
    rises, falls = edges([16, 16, 16, 16, 16, 12], [8, 8, 8, 8, 8, 8])
    assert switching.heal_periods(rises, falls, rises[-1] + STEP, STEP) == switching.NEVER
    with pytest.raises(MeasureError):
        switching.heal_periods(rises[:3], falls[:3], rises[-1] + STEP, STEP)


def test_heal_run_holds_five_rises_at_every_release_phase():
    print("checking the heal run's length")
    release = switching.HEAL_RELEASE / STEP
    end = switching.HEAL_END / STEP
    for phase in np.arange(0, fm.PHASES, 0.25):
        a, _, _, _ = fm.simulate(20, release=release + phase - 8, lag=max(CORNER_LAGS))
        assert np.count_nonzero(a + max(CORNER_LAGS) < end) >= 5


def test_clock_at_16_needs_period_and_high_time():
    print("checking the release check")
    rises, falls = edges([16] * 4, [8] * 4)
    assert switching.clock_at_16(rises, falls, 0.0, rises[-1] + STEP, STEP)
    rises, falls = edges([16] * 4, [8, 8, 9, 8])
    assert not switching.clock_at_16(rises, falls, 0.0, rises[-1] + STEP, STEP)
    rises, falls = edges([16, 16, 32, 32], [8] * 4)
    assert not switching.clock_at_16(rises, falls, 0.0, rises[-1] + STEP, STEP)
    assert not switching.clock_at_16(rises, falls, rises[-2], rises[-1] + STEP, STEP)


def model_edges(name, true_lag, schedule_lag):
    """Output edges of the cycle model for a run scheduled for schedule_lag, with the output
    rising true_lag steps after each A edge, and the loads and predicted cycles."""
    loads, _, fall, _, _ = switching.plan_run(name, schedule_lag, STEP)
    clock = switching.Clock(1e-9 + np.arange(10) * 8 * STEP)
    a, b, _, _ = fm.simulate(switching.model_span(loads, switching.START), loads=loads, release=switching.START,
                             lag=true_lag)
    rises = clock.time(a[a + true_lag < fall] + true_lag)
    falls = clock.time(b[b + true_lag < fall] + true_lag)
    predicted = [fm.model_settle(loads[:i + 1], switching.START, switching.hold_periods(f), lag=true_lag)[0]
                 for i, (_, f, _) in enumerate(loads)]
    return clock, rises, falls, loads, predicted


@pytest.mark.parametrize("name", sorted(switching.LOAD_RUNS))
@pytest.mark.parametrize("lag", [2.7, 4.6])
def test_schedule_leaves_each_check_its_held_periods(name, lag):
    print(f"checking run {name} scheduled for an output lag of {lag} steps")
    # the real rise up to LATE_STEPS either side of the modelled one
    for error in (-switching.LATE_STEPS, 0.0, switching.LATE_STEPS):
        clock, rises, falls, loads, predicted = model_edges(name, lag + error, lag)
        worst, runts = switching.check_loads(clock, rises, falls, loads, (16, 0), predicted)
        assert worst == max(predicted) == 2
        assert runts == 0


def reference(loads, index, lag, offset):
    """The A edge of the output rise that a load was placed against."""
    a, _, _, _ = fm.simulate(200, loads=loads[:index], release=switching.START, lag=lag)
    time = loads[index][0]
    return a[a + lag >= time][0] if offset < 0 else a[a + lag <= time][-1]


@pytest.mark.parametrize("lag", CORNER_LAGS)
def test_every_case_keeps_its_words_offset_and_phase(lag):
    print(f"checking the cases of both runs for an output lag of {lag} steps")
    for name, plan in switching.LOAD_RUNS.items():
        loads, acks, _, _, _ = switching.plan_run(name, lag, STEP)
        assert [(f, d) for _, f, d in loads] == [(f, d) for f, d, _, _ in plan]
        for index, (freq, dmode, offset, phase) in enumerate(plan):
            time = loads[index][0]
            if offset is switching.ASAP:
                # the successive load: words changed ACK_MARGIN after the ack, in the period it starts
                assert time - LEAD == pytest.approx(acks[index - 1] + fm.ACK_MARGIN)
                continue
            edge = reference(loads, index, lag, offset)
            assert time - (edge + lag) == pytest.approx(offset)
            if phase is not None:
                assert edge % fm.PHASES == phase

        # the edge cases sit on phase 7, placed half a step before and after their rise
        edge_cases = [(f, o) for f, _, o, p in plan if p == 7 and abs(o) == 0.5]
        assert len(edge_cases) == 2 and {o for _, o in edge_cases} == {-0.5, 0.5}


@pytest.mark.parametrize("lag", CORNER_LAGS)
def test_schedule_keeps_the_words_contract(lag):
    print(f"checking word changes against acks for an output lag of {lag} steps")
    for name in switching.LOAD_RUNS:
        loads, acks, _, _, _ = switching.plan_run(name, lag, STEP)
        assert len(acks) == len(loads)
        for index in range(1, len(loads)):
            _, acked = switching.ready_rise(loads[:index], switching.START, lag)
            assert loads[index][0] - LEAD >= acked + fm.ACK_MARGIN

    # the load after FREQ 30 comes in the output period that the 16 to 30 ack starts
    loads, acks, _, _, _ = switching.plan_run("to16", lag, STEP)
    second = [i for i, (f, _, _, _) in enumerate(switching.LOAD_RUNS["to16"]) if f == 30][0] + 1
    assert acks[second - 1] < loads[second][0] < acks[second - 1] + 30


def test_schedule_places_known_loads():
    print("checking the load steps for the typical lag")
    loads, _, fall, release, stop = switching.plan_run("to17", 3.4, STEP)
    assert [t for t, _, _ in loads] == pytest.approx([65.9, 123.9, 177.9, 243.9, 282.9, 330.4, 378.4, 434.9])
    assert fall == 511 and release == 575 and stop == pytest.approx(575 + 41 + 32 + 3.4 + switching.RESET_TAIL)
    loads, _, fall, release, stop = switching.plan_run("to16", 3.4, STEP)
    assert [t for t, _, _ in loads] == pytest.approx([59.4, 102.4, 173.9, 242.9, 306.9, 344.9, 401.9, 459.4, 539.4])
    assert release is None and stop == pytest.approx(fall + switching.RESET_LOW / STEP)


def test_schedule_fails_when_no_edge_sits_on_the_phase():
    print("checking a phase that FREQ 16 never reaches")
    with pytest.raises(MeasureError):
        switching.schedule([(17, 0, -0.5, 3)], switching.START, 3.4, LEAD)


def test_output_lag_known_answer_and_faults():
    print("checking the output's lag behind ph0")
    ph0 = 1e-9 + np.arange(12) * 8 * STEP
    rises = ph0[1::2] + 3.4 * STEP
    assert switching.output_lag(ph0, rises, STEP) == pytest.approx(3.4)
    assert switching.output_lag(ph0, rises + 1.5 * STEP, STEP) == pytest.approx(4.9)

    # the median of unequal lags, in both orders
    for extra in ([0.0, 0.3, 0.1], [0.3, 0.1, 0.0]):
        uneven = rises[-3:] + np.array(extra) * STEP
        assert switching.output_lag(ph0, uneven, STEP) == pytest.approx(3.5)

    # a rise on another phase, too few rises, and a rise before every ph0 edge
    with pytest.raises(MeasureError):
        switching.output_lag(ph0, rises + np.array([0, 0, 0, 0, 2, 0]) * STEP, STEP)
    with pytest.raises(MeasureError):
        switching.output_lag(ph0, rises[:2], STEP)
    with pytest.raises(MeasureError):
        switching.output_lag(ph0, np.array([0.5e-9, 0.6e-9, 0.7e-9]), STEP)


def test_release_check_ends_after_the_third_rise():
    print("checking the release window")
    # released at step 13, the model's A edges follow at 56, 72 and 88
    assert switching.check_end(13, 4.0) == pytest.approx(88 + 4.0 + switching.RESET_TAIL)
    release = switching.reset_release(300.0, STEP)
    low = switching.RESET_LOW / STEP
    assert switching.RESET_LOW >= 2e-9
    assert release % fm.PHASES == (fm.EDGE_PHASE + switching.RESET_PHASE) % fm.PHASES
    assert 300.0 + low <= release < 300.0 + low + fm.PHASES


def test_fall_lands_half_a_cycle_before_a_commit_window():
    print("checking where rstb falls")
    # the commits at 106 and 122 open their windows at the ck3 edges 99 and 115
    assert switching.fall_step([106, 122], 90) == 95
    assert switching.fall_step([122, 106], 90) == 95
    assert switching.fall_step([106, 122], 95) == 111
    with pytest.raises(MeasureError):
        switching.fall_step([106, 122], 111)


def fall_edges(fall, words=(16, 0), lag=3.4):
    """Output edges of the model for a run at the given words with rstb falling at fall."""
    loads = [(5, *words)]
    a, b, _, _ = fm.simulate(200, loads=loads, lag=lag, fall=fall)
    clock = switching.Clock(np.arange(10) * 8 * STEP)
    owed = switching.owed_edges(loads, 0, fall, lag)
    return clock.time(a + lag), clock.time(b + lag), owed


@pytest.mark.parametrize("words", [(16, 0), (16, 7), (64, 0)])
def test_fall_check_passes_whole_pulses_and_a_rest(words):
    print(f"checking the pulse check at FREQ {words[0]}, Dmode {words[1]}")
    fall = 95.0
    rises, falls, owed = fall_edges(fall, words)
    until = 400 * STEP
    assert owed[0] == owed[1] >= 2
    assert switching.check_fall(rises, falls, fall * STEP, until, words, owed, STEP)

    # a cut last pulse, an edge after the rest, one pulse too many and one too few
    cut = falls.copy()
    cut[-1] -= 3 * STEP
    assert not switching.check_fall(rises, cut, fall * STEP, until, words, owed, STEP)
    assert not switching.check_fall(np.append(rises, 300 * STEP), falls, fall * STEP, until, words, owed, STEP)
    extra_rise = rises[-1] + words[0] * STEP
    extra_fall = falls[-1] + words[0] * STEP
    assert not switching.check_fall(np.append(rises, extra_rise), np.append(falls, extra_fall), fall * STEP,
                                    until, words, owed, STEP)
    assert not switching.check_fall(rises[:-1], falls[:-1], fall * STEP, until, words, owed, STEP)
    assert not switching.check_fall([], [], fall * STEP, until, words, owed, STEP)


def test_owed_edges_allow_an_edge_near_the_fall_either_way():
    print("checking the owed edges near the fall")
    # at FREQ 16 from reset the output rises at 43.4, 59.4, ... and falls at 51.4, 67.4, ...
    least, most = switching.owed_edges([(5, 16, 0)], 0, 60.0, 3.4)
    assert most == least + 1
    least, most = switching.owed_edges([(5, 16, 0)], 0, 63.0, 3.4)
    assert most == least
