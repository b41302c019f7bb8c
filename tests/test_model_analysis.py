# Band choice, linear loop, relock and pump table tests

import json
import math

import numpy as np
import pytest

from model import analysis, blocks, loop as linear, table as pump_table
from model.plant import F_REF, T_REF, Plant, PlantError
from peafly.measure import MeasureError
from plant_case import band_at_vset, plant_dict

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "pump_table.py"
spec = importlib.util.spec_from_file_location("pump_table_script", SCRIPT)
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


def test_linear_loop_matches_a_hand_computed_case():
    print("20 uA, 2.5 GHz/V, N = 12, 17.5 kohm, 5 pF, 0.17 pF")
    # |L| = 1 solved from K (1 + w tz)/(w^2 (1 + w tp)) and the margin from the three
    # angles, outside the model: 11.148 MHz and 61.31 degrees.
    plan = linear.Loop(20e-6, 2.5e9, 12, 17.5e3, 5e-12, 0.17e-12)
    assert linear.bandwidth(plan) == pytest.approx(11.1477e6, rel=1e-4)
    assert linear.phase_margin(plan) == pytest.approx(61.31, abs=0.02)


def test_search_keeps_the_highest_band_below_and_then_the_nearer():
    print("bands 6 % apart; targets below, inside and above")
    at_vset = [band_at_vset(b) for b in range(16)]
    for n in range(8, 17):
        band = analysis.search_band(at_vset, n)
        target = n * F_REF
        # the pick is the nearer of the two bands around the target
        below = max(b for b in range(16) if at_vset[b] < target)
        nearer = min((below, below + 1), key=lambda b: (abs(at_vset[b] - target), b))
        assert band == nearer


def test_search_reaches_both_end_bands():
    print("every band above the target, then every band below it")
    assert analysis.search_band([3e9 + 1e8 * b for b in range(16)], 8) == 0
    assert analysis.search_band([1e9 + 1e8 * b for b in range(16)], 16) == 15


def test_next_band_up_is_kept_when_nearer_in_either_order():
    print("target 3.0 GHz between 2.90 and 3.02 GHz, then between 2.98 and 3.10 GHz")
    at_vset = [2.0e9 + 0.1e9 * b for b in range(16)]
    at_vset[9], at_vset[10] = 2.90e9, 3.02e9
    assert analysis.search_band(at_vset, 12) == 10
    at_vset[9], at_vset[10] = 2.98e9, 3.10e9
    assert analysis.search_band(at_vset, 12) == 9


def relock_case(relock, pump_off=6e-9, hold=40e-9, first_error=60e-12, n=12, offset=0.0):
    return analysis.Relock(n, 8, 8, 2e-9, offset, relock, math.isfinite(relock), pump_off, hold,
                           60e-9, first_error, math.nan, np.zeros(8))


def test_monitor_flags_the_second_fall_after_the_first_missing_edge():
    print("reference every 4 ns up to 40 ns, fb falling 2 ns after each edge")
    refs = [4e-9 * k for k in range(1, 11)]
    falls = [4e-9 * k + 2e-9 for k in range(1, 20)]
    assert analysis.first_missing(falls, refs) == pytest.approx(50e-9)
    # a slipped fb that falls twice between two edges
    slipped = [6e-9, 10e-9, 13e-9, 14e-9, 18e-9]
    assert analysis.first_missing(slipped, refs) == pytest.approx(18e-9)
    assert analysis.first_missing(falls[:9], refs) is None
    assert analysis.first_missing(slipped, refs, first_check=5) is None
    with pytest.raises(ValueError):
        analysis.first_missing(falls, refs, first_check=1)


def test_monitor_checks_from_the_sixth_fall_after_its_enable():
    print("enable at 1 ns, an unchanged pair of samples at falls 3 and 4, then at falls 4 and 5")
    refs = [4e-9 * k for k in range(1, 11)]
    early = [6e-9, 10e-9, 14e-9, 15e-9, 18e-9, 22e-9, 26e-9, 30e-9]
    late = [6e-9, 10e-9, 14e-9, 18e-9, 19e-9, 22e-9, 26e-9, 30e-9]
    assert analysis.monitor_flag(early, refs, enabled=1e-9) is None
    assert analysis.monitor_flag(late, refs, enabled=1e-9) == pytest.approx(22e-9)
    # the same falls with the monitor already running
    assert analysis.monitor_flag(early, refs) == pytest.approx(18e-9)
    # falls before the enable do not count
    assert analysis.monitor_flag(late, refs, enabled=7e-9) is None


def test_pump_off_hold_and_return_land_on_the_expected_edges():
    print("pump code 0 on the made-up plant, so the oscillator runs at exactly N x 250 MHz")
    plant = Plant.from_dict(plant_dict())
    delay, ctl_delay = plant.divider_delay, plant.ctlclk_delay
    for n in (8, 12, 16):
        band = analysis.chosen_bands(plant)[n]
        period = 1 / (n * F_REF)
        # the return phases, and returns spread over the reference period to move ctlclk
        offsets = analysis.return_offsets(n) + [k * T_REF / 8 for k in range(1, 8)]
        results = analysis.relocks(plant, band, n, 0, offsets=offsets, after=40)
        assert [r.offset for r in results] == offsets

        # fb rises on each of the 60 edges and falls four cycles later; the 61st is missing
        lost = 61 * T_REF
        second_fall = lost + T_REF + 4 * period

        # ctlclk rises where the phase passes a multiple of 32, the first fb edge at phase N
        ctl = np.array([T_REF - delay + (32 * m - n) * period + ctl_delay for m in range(1, 3000)])
        hold = ctl[ctl > second_fall][2]
        for result in results:
            assert result.pump_off == pytest.approx(second_fall - lost, abs=1e-12)
            assert result.hold == pytest.approx(hold - lost, abs=1e-12)

            # restart holds fb low from edge 3, so no fb edge comes near edges 4 to 7
            assert np.all(np.abs(result.errors[3:7]) > T_REF / 2)

            # LOCKED on the third ctlclk rise after edge 8 of the return
            back = 60 * T_REF + 1e-6 + result.offset
            locked = ctl[ctl > back + 7 * T_REF][2]
            assert result.locked == pytest.approx(locked - back, abs=1e-12)

            # edge 7 starts the count on the last eighth of a cycle at or before it, so the
            # first fb edge lands one divider delay less that lead after edge 8
            phase = n + (back + 6 * T_REF - (T_REF - delay)) / period
            lead = phase - math.floor(8 * phase + 1e-6) / 8
            assert result.first_error == pytest.approx(delay - lead * period, abs=1e-12)
            assert delay - period / 8 < result.first_error <= delay + 1e-12


def test_relock_known_case():
    print("1 us without reference at N = 8, 12, 16 on the made-up plant, 16 return phases")
    plant = Plant.from_dict(plant_dict(leakage=2e-9))
    for n in (8, 12, 16):
        band = analysis.chosen_bands(plant)[n]
        results = analysis.relocks(plant, band, n, 8, offsets=analysis.return_offsets(n))
        summary = analysis.worst_relock(results)
        print(f"N {n}: worst {summary['relock'] * 1e9:.0f} ns, first error "
              f"{summary['first_error_min'] * 1e12:.1f} to {summary['first_error_max'] * 1e12:.1f} ps")
        assert summary["codes_held"] and summary["missed"] == 0
        # eight edges of the return pass before the first comparison can land in 20 ps
        assert 8 * T_REF <= summary["relock"] < 80e-9
        # One divider delay less up to a phase step, and under 10 ps from the oscillator's
        # drift in the hold, which the lone DN pulses and the leakage cause.
        step = 1 / (8 * n * F_REF)
        assert 30e-12 - step - 10e-12 < summary["first_error_min"] < 30e-12 - 0.75 * step + 10e-12
        assert summary["first_error_max"] < 30e-12 + 10e-12
        assert summary["first_error_max"] - summary["first_error_min"] > 0.8 * step


def test_relock_misses_with_heavy_leakage():
    print("leakage of 0.2 uA drains the filter by 39 mV in the hold")
    plant = Plant.from_dict(plant_dict())
    result = analysis.relock(plant, 8, 12, 8, leakage=-0.2e-6, after=60)
    assert math.isinf(result.relock)
    assert not result.codes_held
    # the restarted fb slips and the re-enabled monitor would take the controller back to HOLD
    assert 0 < result.missing_again < 240e-9
    assert "monitor" in result.status


def test_worst_relock_is_the_longest_in_either_order():
    print("two cases with unequal figures, in both orders")
    short = relock_case(48e-9, pump_off=5e-9, hold=30e-9, first_error=40e-12, n=9)
    long = relock_case(60e-9, pump_off=6e-9, hold=44e-9, first_error=110e-12, n=8, offset=27e-12)
    never = relock_case(math.inf, n=10)
    for cases in ([short, long], [long, short]):
        summary = analysis.worst_relock(cases)
        assert summary["worst"] is long and summary["relock"] == 60e-9
        assert summary["pump_off"] == 6e-9 and summary["hold"] == 44e-9
        assert summary["first_error_min"] == 40e-12 and summary["first_error_max"] == 110e-12
        assert summary["codes_held"] and summary["missed"] == 0
    for cases in ([long, never], [never, long]):
        summary = analysis.worst_relock(cases)
        assert summary["worst"] is never and not summary["codes_held"]
        assert summary["missed"] == 1
    # the first of equal cases
    twin = relock_case(60e-9, n=16)
    assert analysis.worst_relock([long, twin])["worst"] is long
    assert analysis.worst_relock([twin, long])["worst"] is twin


def test_garbled_relock_inputs_fail():
    plant = Plant.from_dict(plant_dict())
    with pytest.raises(ValueError):
        analysis.worst_relock([])
    with pytest.raises(ValueError):
        analysis.worst_relock([relock_case(50e-9), relock_case(50e-9, first_error=math.nan)])
    with pytest.raises(ValueError):
        analysis.worst_relock([relock_case(math.nan)])
    for offset in (-1e-12, T_REF, math.nan):
        with pytest.raises(ValueError):
            analysis.relock(plant, 8, 12, 8, offset=offset)
    with pytest.raises(ValueError):
        analysis.relock(plant, 8, 12, 8, leakage=math.nan)
    with pytest.raises(ValueError):
        analysis.relock(plant, 8, 12, 8, after=10)
    with pytest.raises(PlantError):
        analysis.relock(plant_dict(), 8, 12, 8)
    # a gap too short for HOLD to be reached before the reference returns
    with pytest.raises(RuntimeError):
        analysis.relock(plant, 8, 12, 8, gap=20e-9)


def made_up_plants():
    return {"tt": Plant.from_dict(plant_dict()),
            "ss": Plant.from_dict(plant_dict(kvco=-2.2e9, unit=2.3e-6)),
            "ff": Plant.from_dict(plant_dict(kvco=-2.8e9, unit=2.7e-6))}


def test_table_generator_centres_the_bandwidth(tmp_path):
    print("table from three made-up corners")
    plants = made_up_plants()
    table = script.table_from_plants(plants)
    assert len(table) == 144 and all(1 <= c <= 31 for c in table.values())
    for corner, plant in plants.items():
        widths = [row["bw"] for row in analysis.loop_figures(plant, table)]
        assert 7e6 < min(widths) and max(widths) < 13e6, corner
    script.write(table, plants, tmp_path / "model", tmp_path / "rtl")
    assert pump_table.read(tmp_path / "model" / "pump_table.csv") == table
    svh = (tmp_path / "rtl" / "pump_table.svh").read_text()
    assert svh.startswith("// generated by scripts/pump_table.py")
    assert svh.count("'{") == 17
    saved = json.loads((tmp_path / "model" / "plant_ss.json").read_text())
    assert "scripts/pump_table.py" in saved["notes"]["generated"]


def test_double_pump_current_halves_the_code():
    print("the same corner with a pump twice as strong")
    weak = {"tt": Plant.from_dict(plant_dict(unit=1.25e-6))}
    strong = {"tt": Plant.from_dict(plant_dict(unit=2.5e-6))}
    a = script.table_from_plants(weak)
    b = script.table_from_plants(strong)
    ratio = np.mean([a[k] / b[k] for k in a])
    assert 1.8 < ratio < 2.2


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(pump_table.TableError):
        pump_table.read(tmp_path / "none.csv")
    path = tmp_path / "table.csv"
    path.write_text("band,n,code\n0,8,5\n0,9,x\n")
    with pytest.raises(pump_table.TableError):
        pump_table.read(path)
    table = {(b, n): 5 for b in range(16) for n in range(8, 17)}
    text = pump_table.csv_text(table).replace("15,16,5", "15,16,40")
    path.write_text(text)
    with pytest.raises(pump_table.TableError):
        pump_table.read(path)


LPF = """* Loop filter
.subckt lpf vctrl vss
R1 vctrl mid {17.5k*res_scale}
C1 mid vss {5p*cap_scale}
C2 vctrl vss {0.17p*cap_scale}  $ note
Cw1 mid vss {wire_cap}
.ends
"""


def test_filter_values_from_the_netlist():
    print("lpf at the slow corner's scales")
    r, c1, c2 = blocks.filter_values(LPF, {"res_scale": 1.2, "cap_scale": 1.2, "wire_cap": 0.15e-15})
    assert r == pytest.approx(21e3)
    assert c1 == pytest.approx(6e-12 + 0.15e-15)
    assert c2 == pytest.approx(0.204e-12)


def test_filter_values_fail_on_unknown_forms():
    with pytest.raises(MeasureError):
        blocks.filter_values(LPF.replace("{17.5k*res_scale}", "{17.5k*rscale}"), {"res_scale": 1})
    with pytest.raises(MeasureError):
        blocks.filter_values(LPF.replace(".subckt lpf", ".subckt filter"), {})


def test_comparison_charge_of_a_known_step():
    print("2 fC into C1 and C2 at the second comparison, none at the first")
    t = np.linspace(0, 6e-9, 6001)
    c1, c2 = 5e-12, 0.2e-12
    dv = 2e-15 / (c1 + c2)
    v = np.where(t > 2.6e-9, 0.3 + dv, 0.3)
    charges = blocks.comparison_charges(t, v, v, [0.6e-9, 2.6e-9], [0.62e-9, 2.58e-9], c1, c2)
    assert charges == pytest.approx([0.0, 2e-15], abs=1e-19)
    with pytest.raises(MeasureError):
        blocks.comparison_charges(t, v, v, [5.9e-9], [5.9e-9], c1, c2)


def test_pulse_gain_and_offset_of_the_made_up_pump():
    print("ideal pump: gain 1, and a static offset of +q/Icp with extra charge q")
    plant = Plant.from_dict(plant_dict(offset_charge=0.1e-15))
    assert plant.pulse_gain() == pytest.approx(1.0, rel=1e-6)
    assert plant.static_offset() == pytest.approx(0.1e-15 / 20e-6, rel=1e-6)
    assert math.isclose(plant.charge_correction(0.0, 8, 0.35), 0.1e-15 - 0.0, rel_tol=1e-6)


def test_lock_estimate_on_a_falling_curve():
    print("3.0 GHz on a curve falling 2.5 GHz/V from 3.25 GHz at 0.2 V")
    from benches.model import estimate_lock
    v = [0.15, 0.2, 0.33, 0.55]
    f = [3.375e9, 3.25e9, 2.925e9, 2.375e9]
    assert estimate_lock(v, f, 3.0e9) == pytest.approx(0.3, abs=1e-3)
    assert estimate_lock(v[::-1], f[::-1], 3.0e9) == pytest.approx(0.3, abs=1e-3)


def test_case_of_a_plant_from_its_corner_fields():
    print("the seven cases of the table by their corner fields; another corner is none")
    for case, fields in script.CASES.items():
        assert script.case_of(dict(fields, name="x")) == case
    assert script.case_of({"process": "ff", "temp": 25, "vdd": 0.7, "res_scale": 1, "cap_scale": 1}) is None
    assert script.case_of({"process": "tt", "temp": 25}) is None
