# Lock run of the model bench: settled points about each lock voltage, and their check

import numpy as np
import pytest

from benches import model as bench
from model.plant import LOCK_CLEAR, Plant, PlantError
from peafly import vco_char as vc
from peafly.measure import MeasureError
from plant_case import KVCO, VSET, band_at_vset, lock_voltage, plant_dict


def bent_plant(offset=0.003, lock=True):
    """Band 6 on a line of KVCO, with its vset point offset high and a point 10 mV above the
    lock voltage at N 11 offset low, as points of runs with other histories read, and, with
    lock set, three lock-run points on the line about that lock voltage."""
    data = plant_dict()
    curve = data["vco"]["bands"]["6"]
    centre = lock_voltage(6, 11)
    line = lambda x: band_at_vset(6) + KVCO * (x - VSET)
    v = curve["vctrl"] + [centre + 0.010]
    f = [line(x) * (1 + offset) if abs(x - VSET) < 1e-9 else line(x) for x in curve["vctrl"]]
    curve["vctrl"], curve["freq"] = v, f + [line(centre + 0.010) * (1 - offset)]
    if lock:
        points = [centre - 0.012, centre, centre + 0.012]
        curve["lock"] = {"vctrl": points, "freq": [line(x) for x in points]}
    return data


def test_hold_and_settle_of_each_step():
    print("holds of 2, 1 and 1.5 ns from 1 ns; a settling time a span")
    spans = vc.step_schedule(3, start=1e-9, hold=[2e-9, 1e-9, 1.5e-9])
    assert np.allclose(spans, [(1e-9, 3e-9), (3e-9, 4e-9), (4e-9, 5.5e-9)], rtol=0, atol=1e-15)
    with pytest.raises(ValueError):
        vc.step_schedule(3, hold=[1e-9, 1e-9])
    with pytest.raises(ValueError):
        vc.step_schedule(2, hold=[1e-9, 0.0])


def test_settle_list_counts_each_span_from_its_own_time():
    print("8 phases at 2 GHz for 0.6 ns, then 2.5 GHz; a settling time of 0.7 ns skips the step")
    t = np.linspace(0, 4e-9, 40001)
    phase = np.where(t < 2e-9, 2e9 * t, 4.0 + 2.5e9 * (t - 2e-9))
    waves = [0.35 + 0.35 * np.sin(2 * np.pi * (phase - k / 8)) for k in range(8)]
    spans = [(0.0, 2e-9), (1.4e-9, 4e-9)]
    early, late = vc.frequencies(t, waves, 0.35, spans, [0.2e-9, 0.7e-9])
    assert early == pytest.approx(2e9, rel=1e-3)
    assert late == pytest.approx(2.5e9, rel=1e-3)
    mixed = vc.frequencies(t, waves, 0.35, spans, [0.2e-9, 0.0])[1]
    assert mixed < 2.45e9
    with pytest.raises(MeasureError):
        vc.frequencies(t, waves, 0.35, spans, [0.2e-9])


def test_lock_run_sets_the_slope_at_lock():
    print("vset point 0.3 % high and a point 10 mV above lock 0.3 % low: slope at N 11 "
          f"from the lock run, {-KVCO / 1e9} GHz/V")
    v = lock_voltage(6, 11)
    bent = Plant.from_dict(bent_plant(lock=False))
    mended = Plant.from_dict(bent_plant(lock=True))
    assert abs(bent.kvco(6, v) / KVCO - 1) > 0.1
    assert mended.kvco(6, v) == pytest.approx(KVCO, rel=1e-3)
    assert mended.lock_voltage(6, 11) == pytest.approx(v, abs=1e-5)
    # the search still counts the vset run's point
    assert mended.at_vset(6) == pytest.approx(band_at_vset(6) * 1.003, rel=1e-9)
    # other runs' points more than LOCK_CLEAR from every lock point stay in the curve
    kept, _ = mended.points(6)
    assert sorted(x for x in kept if np.min(np.abs(mended.band_lock[6][0] - x)) > 1e-9) == \
        pytest.approx([0.15, 0.25, 0.45, 0.55])
    assert VSET - (v + 0.012) < LOCK_CLEAR      # so the vset point is left out


def test_lock_run_survives_a_save(tmp_path):
    plant = Plant.from_dict(bent_plant())
    plant.save(tmp_path / "plant.json")
    again = Plant.load(tmp_path / "plant.json")
    assert np.allclose(again.band_lock[6][0], plant.band_lock[6][0])
    assert again.kvco(6, lock_voltage(6, 11)) == pytest.approx(plant.kvco(6, lock_voltage(6, 11)))


@pytest.mark.parametrize("lock", [
    "not a table",
    {"vctrl": [0.3, 0.31], "freq": [2.0e9, 2.1e9]},        # rises
    {"vctrl": [0.3], "freq": [2.0e9]},                      # one point
    {"vctrl": [0.1, 0.3], "freq": [2.2e9, 2.0e9]},          # below the window
    {"vctrl": [0.3, 0.31], "freq": [2.0e9]},                # lengths differ
])
def test_garbled_lock_run_fails(lock):
    data = plant_dict()
    data["vco"]["bands"]["6"]["lock"] = lock
    with pytest.raises(PlantError):
        Plant.from_dict(data)


def test_settle_times_after_band_changes_and_steps():
    points = [(6, 0.30), (6, 0.312), (6, 0.36), (7, 0.36), (7, 0.348)]
    assert bench.settle_times(points) == [bench.SETTLE_BAND, bench.SETTLE_STEP, bench.SETTLE_BAND,
                                          bench.SETTLE_BAND, bench.SETTLE_STEP]


def test_lock_sweep_groups_each_band_rising():
    print("N 14 and 15 on band 9 about 0.35 and 0.352 V, N 8 on band 0 at the window's edge")
    chosen = {8: 0, 14: 9, 15: 9, 16: 10}
    centres = {8: 0.155, 14: 0.35, 15: 0.352}
    points = bench.lock_sweep(chosen, centres, 0.15, 0.55)
    assert points == [(0, 0.15), (0, 0.155), (0, 0.167), (9, 0.338), (9, 0.35), (9, 0.362)]


def test_lock_voltage_outside_the_lock_run_is_found():
    plant = Plant.from_dict(bent_plant())
    assert bench.outside_lock_run(plant, {11: 6}) == []
    assert bench.outside_lock_run(plant, {12: 6, 11: 6}) == [12]
    assert bench.outside_lock_run(plant, {11: 5}) == [11]


def test_check_of_a_known_slope_in_either_order():
    print("model 2.0 and 2.5 GHz/V against 2.0 GHz/V measured: 0 and +25 %")
    rows = [{"n": 9, "band": 2, "vlock": 0.3, "kvco": 2.0e9},
            {"n": 11, "band": 6, "vlock": 0.35, "kvco": 2.5e9}]
    measured = {}
    for band, v in bench.check_sweep(rows, 0.15, 0.55):
        measured.setdefault(band, {})[v] = 3e9 - 2.0e9 * v
    checks = bench.kvco_checks(rows, measured, 0.15, 0.55)
    assert [c["error"] for c in checks] == pytest.approx([0.0, 25.0], abs=1e-6)
    assert checks[1]["run"] == pytest.approx(2.0e9, rel=1e-6)
    reverse = bench.kvco_checks(rows[::-1], measured, 0.15, 0.55)
    assert max(reverse, key=lambda c: abs(c["error"]))["n"] == 11
    assert max(checks, key=lambda c: abs(c["error"]))["n"] == 11


def test_check_fails_without_its_points_or_on_a_rising_pair():
    rows = [{"n": 9, "band": 2, "vlock": 0.3, "kvco": 2.0e9}]
    with pytest.raises(MeasureError):
        bench.kvco_checks(rows, {2: {0.294: 2.4e9}}, 0.15, 0.55)
    with pytest.raises(MeasureError):
        bench.kvco_checks(rows, {2: {0.294: 2.4e9, 0.306: 2.5e9}}, 0.15, 0.55)
    with pytest.raises(MeasureError):
        bench.kvco_checks([], {}, 0.15, 0.55)


def test_slope_about_lock_takes_no_point_of_another_run():
    print("lock points on a parabola, slope -1.5 GHz/V at 0.32 V and a bend of 4 GHz/V a volt; "
          "the window's ends far off on other runs")
    data = plant_dict()
    slope, bend = -1.5e9, -4e9
    law = lambda x: 2.5e9 + slope * (x - 0.32) + 0.5 * bend * (x - 0.32) ** 2
    lock = [0.308, 0.32, 0.332]
    data["vco"]["bands"]["6"] = {"vctrl": [0.15, VSET, 0.55], "freq": [2.9e9, 2.44e9, 2.0e9],
                                 "lock": {"vctrl": lock, "freq": [law(x) for x in lock]}}
    plant = Plant.from_dict(data)
    for x in (0.314, 0.3218, 0.329):
        assert plant.kvco(6, x) == pytest.approx(slope + bend * (x - 0.32), rel=0.01)
    assert plant.frequency(6, 0.3218) == pytest.approx(law(0.3218), rel=1e-5)
