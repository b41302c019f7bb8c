# Event-driven loop tests

import json

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import loop as linear
from model.events import EventLoop, filter_update, phase_errors, reference_edges
from model.plant import T_REF, Plant, PlantError
from plant_case import KVCO, plant_dict

R, C1, C2 = 17.5e3, 5e-12, 0.17e-12


def plant(**options):
    return Plant.from_dict(plant_dict(**options))


def run_refs(loop, first, count, period=T_REF):
    edges = reference_edges(first, count, period)
    return loop.advance(edges[-1] + T_REF / 2, edges), edges


def test_filter_update_matches_numeric_integration():
    print("20 uA into the filter for 3 ns from unequal capacitor voltages")
    current, v2, v1 = 20e-6, 0.40, 0.30

    def slope(_, y):
        return [(current - (y[0] - y[1]) / R) / C2, (y[0] - y[1]) / R / C1]

    times = np.linspace(0, 3e-9, 7)
    fine = solve_ivp(slope, (0, 3e-9), [v2, v1], t_eval=times, rtol=1e-10, atol=1e-13)
    closed = filter_update(v2, v1, current, times, R, C1, C2)
    assert np.allclose(closed[0], fine.y[0], atol=1e-7)
    assert np.allclose(closed[1], fine.y[1], atol=1e-7)
    # total charge ramps exactly
    assert C1 * closed[1][-1] + C2 * closed[0][-1] == pytest.approx(C1 * v1 + C2 * v2 + current * 3e-9)


def test_free_running_divider_counts_n_cycles():
    print("pump off at vset: fb every 12 cycles and ctlclk every 32")
    p = plant()
    loop = EventLoop(p, band=5, n=12, icp_code=8, pump_en=False)
    edges = loop.advance(40e-9)
    period = 1 / p.frequency(5, p.vset)
    fb = np.array([t for t, name, level in edges if name == "fb" and level])
    ctl = np.array([t for t, name, level in edges if name == "ctlclk" and level])
    assert np.allclose(np.diff(fb), 12 * period, rtol=1e-9)
    assert np.allclose(np.diff(ctl), 32 * period, rtol=1e-9)
    # first fb edge after 12 cycles and the divider delay
    assert fb[0] == pytest.approx(12 * period + p.divider_delay, rel=1e-9)
    falls = [t for t, name, level in edges if name == "fb" and not level]
    assert falls[0] - fb[0] == pytest.approx(4 * period, rel=1e-9)


def test_loop_in_lock_stays_locked():
    print("loop started in lock at N = 12 for 100 reference cycles")
    p = plant()
    loop = EventLoop.in_lock(p, 5, 12, 8, first_ref=4e-9)
    run_refs(loop, 4e-9, 100)
    errors = phase_errors(loop.comparisons)
    assert np.max(np.abs(errors)) < 1e-12
    assert loop.vctrl == pytest.approx(p.lock_voltage(5, 12), abs=1e-4)


def test_phase_step_follows_the_linear_loop():
    print("reference 60 ps early against the linear loop with the same parameters")
    p = plant()
    n, code = 12, 8
    loop = EventLoop.in_lock(p, 5, n, code, first_ref=4e-9)
    run_refs(loop, 4e-9, 4)
    step = 60e-12
    edges = reference_edges(4e-9 + 4 * T_REF - step, 120)
    loop.advance(edges[-1] + T_REF / 2, edges)
    errors = phase_errors(loop.comparisons[4:])
    plan = linear.Loop(8 * 2.5e-6, abs(KVCO), n, R, C1, C2)
    expected = linear.phase_step_error(plan, step, np.arange(120) * T_REF)
    assert errors[0] == pytest.approx(step, rel=1e-3)
    # The sampled loop answers a cycle sooner than the continuous one with its half-period
    # delay, so the two agree within a quarter of the step and settle together.
    assert np.max(np.abs(errors - expected)) < 0.25 * step
    inside = [np.nonzero(np.abs(e) > 3e-12)[0][-1] for e in (errors, expected)]
    assert abs(inside[0] - inside[1]) <= 2
    assert abs(errors[-1]) < 1e-12


def test_late_fb_lowers_vctrl():
    print("fb 50 ps late: UP wins and vctrl falls")
    p = plant()
    loop = EventLoop.in_lock(p, 5, 12, 8, first_ref=4e-9)
    start = loop.vc1
    loop.advance(4e-9 - 50e-12 + 1e-9, [4e-9 - 50e-12])
    assert phase_errors(loop.comparisons)[0] == pytest.approx(50e-12, rel=1e-6)
    assert loop.vc1 < start


def test_guard_stops_a_lone_up_pulse():
    print("reference stops in lock: the guard cuts the lone fb pulse")
    p = plant()
    loop = EventLoop.in_lock(p, 5, 12, 8, first_ref=4e-9)
    run_refs(loop, 4e-9, 10)
    held = loop.vc1
    loop.advance(loop.time + 40e-9)
    # each lone DN lasts one guard time at 20 uA, so ten of them move C1 by about 6 mV
    cuts = loop.guard_cuts
    assert cuts >= 9
    moved = loop.vc1 - held
    assert 0 < moved < 1.3 * cuts * 20e-6 * p.guard / (C1 + C2)


def test_hold_keeps_vctrl_and_restart_lands_within_a_phase_before():
    print("pump off and divider held, then restart on a reference edge")
    p = plant(leakage=-2e-9)
    loop = EventLoop.in_lock(p, 5, 12, 8, first_ref=4e-9)
    run_refs(loop, 4e-9, 5)
    loop.control(pump_en=False, restart=True)
    held = loop.vc1
    loop.advance(loop.time + 1e-6)
    assert loop.vc1 == pytest.approx(held - 2e-9 * 1e-6 / (C1 + C2), abs=1e-6)
    loop.control(restart=False)
    first = loop.time + 1e-9
    edges = loop.advance(first + 2 * T_REF, [first, first + T_REF, first + 2 * T_REF])
    fb = [t for t, name, level in edges if name == "fb" and level]
    late = fb[0] - (first + T_REF) - p.divider_delay
    period = 1 / loop.frequency
    # the count starts on the last phase at or before the edge; vctrl drifted by 0.4 mV, so
    # the edge may also slide by 1 ps
    assert -period / 8 - 1e-12 < late <= 1e-12


def test_noise_hooks_move_edges_the_right_way():
    print("excess phase of +0.01 cycle per chunk makes fb earlier; charge hook called per edge")
    p = plant()
    calls = []
    quiet = EventLoop(p, 5, 12, 8, pump_en=False)
    noisy = EventLoop(p, 5, 12, 8, pump_en=False, phase_noise=lambda t0, t1: 0.01)
    a = [t for t, name, level in quiet.advance(20e-9) if name == "fb" and level]
    b = [t for t, name, level in noisy.advance(20e-9) if name == "fb" and level]
    assert b[0] < a[0]
    loop = EventLoop.in_lock(p, 5, 12, 8, first_ref=4e-9,
                             charge_noise=lambda k: calls.append(k) or 0.0)
    run_refs(loop, 4e-9, 5)
    assert calls == [0, 1, 2, 3, 4]


def test_reference_edges_must_rise():
    loop = EventLoop(plant(), 5, 12, 8)
    with pytest.raises(ValueError):
        loop.advance(10e-9, [5e-9, 4e-9])
    with pytest.raises(ValueError):
        loop.advance(3e-9, [5e-9])


def test_missing_and_garbled_plant_files_fail(tmp_path):
    print("missing file, broken JSON, a band missing, NaN in a curve")
    with pytest.raises(PlantError):
        Plant.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{\"format\": \"peafly-plant-1\", ")
    with pytest.raises(PlantError):
        Plant.load(bad)
    data = plant_dict()
    del data["vco"]["bands"]["7"]
    bad.write_text(json.dumps(data))
    with pytest.raises(PlantError):
        Plant.load(bad)
    data = plant_dict()
    data["vco"]["bands"]["3"]["freq"][1] = float("nan")
    bad.write_text(json.dumps(data).replace("NaN", "null"))
    with pytest.raises(PlantError):
        Plant.load(bad)


def test_plant_round_trip(tmp_path):
    path = tmp_path / "plant.json"
    plant().save(path)
    again = Plant.load(path)
    assert again.frequency(4, 0.3) == pytest.approx(plant().frequency(4, 0.3))


def test_pump_and_oscillator_stop_at_the_rails():
    print("UP current at 0 V, DN current at vdd, frequency beyond the supply")
    p = plant()
    assert p.pump_current(8, 0.0, "up") == 0.0
    assert p.pump_current(8, 0.7, "dn") == 0.0
    assert p.pump_current(8, 0.075, "up") == pytest.approx(10e-6)
    assert p.frequency(3, -0.2) == p.frequency(3, 0.0)
    assert p.frequency(3, 0.9) == p.frequency(3, 0.7)


def test_reference_far_ahead_holds_vctrl_above_ground():
    print("fb held in restart while UP runs unguarded for 2 us")
    loop = EventLoop(plant(), 5, 12, 8, vctrl=0.2, restart=True)
    loop.advance(2e-6, reference_edges(4e-9, 499))
    assert 0.0 <= loop.vctrl < 0.01
