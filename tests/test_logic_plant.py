# Loop plant for the logic cases

import pytest

from model.plant import F_REF
from peafly.logic_plant import case_plant, phase_errors, search_result
from plant_case import band_at_vset, plant_dict


def test_case_plant_places_the_target():
    print("each scaling rule puts 3 GHz where it says")
    data = plant_dict()
    assert case_plant(data, dict(n=12, band=4, at_vset=1.02)).at_vset(4) == pytest.approx(1.02 * 3e9)
    plant = case_plant(data, dict(n=12, band=7, between=0.8))
    low, high = plant.at_vset(7), plant.at_vset(8)
    assert (3e9 - low) / (high - low) == pytest.approx(0.8)
    plant = case_plant(data, dict(n=12, top_out=0.995))
    assert plant.frequency(15, 0.0) == pytest.approx(0.995 * 3e9, rel=1e-6)
    assert plant.frequency(15, -0.2) == pytest.approx(0.995 * 3e9, rel=1e-6)
    assert case_plant(data, {}).at_vset(5) == pytest.approx(band_at_vset(5))


def test_case_plant_scales_the_lock_run_with_the_curve():
    print("a lock run on band 6, scaled by 1.2 with the rest of the curve")
    data = plant_dict()
    curve = data["vco"]["bands"]["6"]
    lock = [0.338, 0.35, 0.362]
    curve["lock"] = {"vctrl": lock, "freq": [band_at_vset(6) - 2.5e9 * (v - 0.35) for v in lock]}
    plant = case_plant(data, dict(n=12, band=6, at_vset=1.2))
    assert plant.kvco(6, 0.35) == pytest.approx(-2.5e9 * plant.at_vset(6) / band_at_vset(6), rel=1e-3)
    assert plant.frequency(6, 0.35) == pytest.approx(plant.at_vset(6), rel=1e-6)


def test_case_plant_refuses_garbled_cases():
    with pytest.raises(KeyError):
        case_plant(plant_dict(), dict(band=4, at_vset=1.02))
    with pytest.raises(ValueError):
        case_plant(plant_dict(), dict(n=12, band=4, at_vset=1.02, top_out=0.9))
    with pytest.raises(ValueError):
        case_plant({"format": "peafly-plant-1"}, {})


def test_search_result_in_both_orders():
    print("3 GHz 80 % and 20 % of the way from band 7 to band 8")
    data = plant_dict()
    upper = case_plant(data, dict(n=12, band=7, between=0.8))
    lower = case_plant(data, dict(n=12, band=7, between=0.2))
    assert search_result(upper, 12) == ({7}, {8})
    assert search_result(lower, 12) == ({7}, {7})


def test_search_result_at_the_ends():
    data = plant_dict()
    assert search_result(case_plant(data, dict(n=8, band=0, at_vset=1.02)), 8) == ({0}, {0})
    assert search_result(case_plant(data, dict(n=16, band=15, at_vset=0.97)), 16) == ({15}, {15})


def test_search_result_allows_a_count_either_way():
    print("band 8 a quarter count below the target at vset")
    data = plant_dict()
    plant = case_plant(data, dict(n=12, band=8, at_vset=1 - 0.25 / 96))
    kept, _ = search_result(plant, 12)
    assert kept == {7, 8}
    assert 12 * F_REF - plant.at_vset(8) < F_REF / 8


def test_phase_errors_sign_and_missing_input():
    assert phase_errors([(1e-9, 1.01e-9), (5e-9, 4.98e-9)]) == pytest.approx([10e-12, -20e-12])
    with pytest.raises(ValueError):
        phase_errors([])
