# Switching bench measures

import numpy as np
import pytest

from benches import switching
from peafly import fa_measure as fm
from peafly.measure import MeasureError
from peafly.spice import SimulationError

STEP = 31.25e-12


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
    release, loads, _, _ = switching.schedule(switching.LOAD_RUNS[name], switching.STARTS[name], schedule_lag)
    clock = switching.Clock(1e-9 + np.arange(10) * 8 * STEP)
    a, b, _ = fm.simulate(800, loads=loads, release=release)
    hold = switching.hold_periods(loads[-1][1])
    settled = max(fm.model_settle(loads, release, hold, late)[1] for late in (0, switching.LATE_STEPS))
    settled += schedule_lag + 1
    rises = clock.time(a[a + true_lag < settled] + true_lag)
    falls = clock.time(b[b + true_lag < settled] + true_lag)
    predicted = [fm.model_settle(loads[:i + 1], release, switching.hold_periods(f), delay=true_lag)[0]
                 for i, (_, f, _) in enumerate(loads)]
    return clock, rises, falls, loads, predicted


@pytest.mark.parametrize("name", sorted(switching.LOAD_RUNS))
@pytest.mark.parametrize("lag", [3.4, 4.4])
def test_schedule_leaves_each_check_its_held_periods(name, lag):
    print(f"checking run {name} scheduled for an output lag of {lag} steps")
    clock, rises, falls, loads, predicted = model_edges(name, lag, lag + switching.LAG_MARGIN)
    worst, runts = switching.check_loads(clock, rises, falls, loads, (16, 0), predicted)
    assert worst == max(predicted)
    assert runts == 0


def test_schedule_for_a_shorter_lag_loses_a_period_at_ss():
    print("checking that a load placed inside the output's lag is caught")
    clock, rises, falls, loads, predicted = model_edges("freq30", 4.4, 3.4 + switching.LAG_MARGIN)
    with pytest.raises(MeasureError, match="need 3"):
        switching.check_loads(clock, rises, falls, loads, (16, 0), predicted)


def test_schedule_moves_a_load_by_a_period_and_keeps_its_arrival():
    print("checking the load steps for the lags of tt and ss")
    _, tt, _, _ = switching.schedule(switching.LOAD_RUNS["freq30"], switching.STARTS["freq30"], 3.9)
    _, ss, _, _ = switching.schedule(switching.LOAD_RUNS["freq30"], switching.STARTS["freq30"], 4.9)
    assert [t for t, _, _ in tt] == [53, 142, 182, 277.5]
    assert [t for t, _, _ in ss] == [53, 142, 198, 293.5]

    # every load keeps the words before it, its offset and the phase of the A edge before it
    expected = {
        "freq30": [((16, 0), (30, 0), 13, 0), ((30, 0), (16, 0), 10, 4), ((16, 0), (17, 0), 4, 2),
                   ((17, 0), (16, 0), 16.5, 5)],
        "freq64": [((16, 0), (64, 0), 1, 0), ((64, 0), (16, 0), 4, 0), ((16, 0), (16, 7), 4, 0),
                   ((16, 7), (16, 0), 7, 0)],
    }
    for name, plan in switching.LOAD_RUNS.items():
        for lag in (3.2, 3.9, 5.1):
            release, loads, _, _ = switching.schedule(plan, switching.STARTS[name], lag)
            found = []
            words = (16, 0)
            for index, (time, freq, dmode) in enumerate(loads):
                a, _, _ = fm.simulate(800, loads=loads[:index + 1], release=release)
                edge = a[a <= time][-1]
                found.append((words, (freq, dmode), time - edge, edge % fm.PHASES))
                words = (freq, dmode)
            assert found == expected[name]


def test_output_lag_known_answer_and_faults():
    print("checking the output's lag behind ph0")
    ph0 = 1e-9 + np.arange(12) * 8 * STEP
    rises = ph0[1::2] + 3.4 * STEP
    assert switching.output_lag(ph0, rises, STEP) == pytest.approx(3.4)
    assert switching.output_lag(ph0, rises + 1.5 * STEP, STEP) == pytest.approx(4.9)

    # the largest of unequal lags, in both orders
    for extra in ([0.0, 0.3, 0.1], [0.3, 0.1, 0.0]):
        uneven = rises[-3:] + np.array(extra) * STEP
        assert switching.output_lag(ph0, uneven, STEP) == pytest.approx(3.7)

    # a rise on another phase, too few rises, and a rise before every ph0 edge
    with pytest.raises(MeasureError):
        switching.output_lag(ph0, rises + np.array([0, 0, 0, 0, 2, 0]) * STEP, STEP)
    with pytest.raises(MeasureError):
        switching.output_lag(ph0, rises[:2], STEP)
    with pytest.raises(MeasureError):
        switching.output_lag(ph0, np.array([0.5e-9, 0.6e-9, 0.7e-9]), STEP)


def test_release_check_ends_after_the_third_rise():
    print("checking the release window")
    # released at step 13, the model's A edges follow at 40, 56 and 72
    assert switching.check_end(13, 4.0) == pytest.approx(72 + 4.0 + switching.RESET_TAIL)
    windows = switching.release_steps(300.0, [6], STEP, 4.0)
    release, end = windows[0]
    low = switching.RESET_LOW / STEP
    assert release % fm.PHASES == (fm.EDGE_PHASE + 6) % fm.PHASES
    assert 300.0 <= release - low < 300.0 + fm.PHASES
    assert end == switching.check_end(release, 4.0)


def test_saved_keeps_only_the_probes():
    print("checking the .save line")
    body = ".tran 1p 1n\n.control\nrun\nwrdata waves.txt v(out)\n.endc"
    lines = switching.saved(body, ("v(out)", "v(ack)")).splitlines()
    assert lines[1] == ".save v(out) v(ack)" and lines[2] == ".control"
    with pytest.raises(SimulationError):
        switching.saved(".tran 1p 1n\nrun", ("v(out)",))
