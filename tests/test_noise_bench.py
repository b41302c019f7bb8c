# Noise bench plant tests

import numpy as np
import pytest

import plant_case
from benches import model_noise
from model import analysis, table
from model.plant import Plant

CFG = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "res_scale": 1.0,
       "cap_scale": 1.0, "wire_cap": 0.15e-15}


def test_plant_gives_the_searched_band_and_the_table_code():
    print("band, code and loop at N = 16 from the made-up plant")
    plant = Plant.from_dict(plant_case.plant_dict())
    band, vlock, code, loop = model_noise.loop_point(plant)
    assert band == analysis.chosen_bands(plant)[16]
    assert code == table.read()[band, 16]
    assert vlock == pytest.approx(plant_case.lock_voltage(band, 16), abs=1e-6)
    assert loop.kvco == pytest.approx(abs(plant_case.KVCO), rel=1e-3)
    assert loop.n == 16


def test_measured_plant_runs_at_its_own_lock_point():
    print("plant of one band from made-up runs")
    curve = ([0.36, 0.38, 0.40], [4.1e9, 4.0e9, 3.9e9])
    pump = {"up": 10e-6, "dn": 10.2e-6}
    plant = model_noise.measured_plant(CFG, 13, 0.38, curve, 4, pump, 50e-12)
    assert plant.lock_voltage(13, 16) == pytest.approx(0.38, abs=1e-6)
    assert plant.kvco(13, 0.38) == pytest.approx(-5e9, rel=0.05)
    assert plant.icp(4, 0.38) == pytest.approx(10.1e-6)
    assert plant.charge_correction(20e-12, 4, 0.38) == pytest.approx(0.0, abs=1e-22)
    assert np.isclose(plant.reset, 50e-12)
