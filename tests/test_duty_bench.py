# Duty bench release timing

import numpy as np
import pytest

from benches import duty
from peafly.measure import MeasureError


def test_release_lands_four_steps_after_the_first_ph3_edge_past_the_earliest():
    print("checking the release against known ph3 edges")
    step = 31.25e-12

    # the first edge puts the release 2 ps before the earliest, so the next edge is taken
    edges = [duty.RELEASE - 4 * step - 2e-12, duty.RELEASE - 4 * step + 248e-12, duty.RELEASE + 373e-12]
    assert duty.release_time(edges, step) == pytest.approx(edges[1] + 4 * step, abs=1e-15)

    # an edge exactly 4 steps before the earliest release is taken
    edges = [duty.RELEASE - 4 * step, duty.RELEASE + 125e-12]
    assert duty.release_time(edges, step) == pytest.approx(duty.RELEASE, abs=1e-15)


def test_release_fails_without_a_late_enough_ph3_edge():
    print("checking that a VCO run ending too early fails")
    with pytest.raises(MeasureError):
        duty.release_time([duty.RELEASE - 0.5e-9, duty.RELEASE - 0.25e-9], 31.25e-12)
    with pytest.raises(MeasureError):
        duty.release_time([], 31.25e-12)


def step_up(at, stop, vdd=0.7, rise=5e-12):
    """A node that rises once, at the given time."""
    time = np.arange(0.0, stop, 1e-12)
    return time, vdd * np.clip((time - at) / rise, 0, 1)


def test_capture_takes_the_ph3_edge_before_the_synchroniser_rises():
    print("checking the ph3 edge that took the release")
    step = 31.25e-12
    ph3 = np.array([0.95e-9, 1.2e-9, 1.45e-9])

    # planned 4 steps before the 1.2 ns edge, and taken there
    time, sync = step_up(1.26e-9, 1.6e-9)
    assert duty.capture_edge(time, sync, ph3, 1.075e-9, step, 0.35) == pytest.approx(1.2e-9)

    # released half a step after the 1.2 ns edge, and still taken by it
    assert duty.capture_edge(time, sync, ph3, 1.215e-9, step, 0.35) == pytest.approx(1.2e-9)

    # taken one cycle later
    time, sync = step_up(1.51e-9, 1.6e-9)
    assert duty.capture_edge(time, sync, ph3, 1.215e-9, step, 0.35) == pytest.approx(1.45e-9)


def test_capture_fails_without_a_synchroniser_edge():
    step = 31.25e-12
    ph3 = np.array([0.95e-9, 1.2e-9, 1.45e-9])
    time = np.arange(0.0, 1.6e-9, 1e-12)
    with pytest.raises(MeasureError):
        duty.capture_edge(time, np.zeros_like(time), ph3, 1.075e-9, step, 0.35)

    # a synchroniser edge with no ph3 edge in the cycle before it
    time, sync = step_up(1.26e-9, 1.6e-9)
    with pytest.raises(MeasureError):
        duty.capture_edge(time, sync, np.array([0.5e-9]), 1.075e-9, step, 0.35)


def fake_vco(monkeypatch, gain=2.5e9, stuck=False):
    """A VCO whose band b runs at 2 + 0.17 b GHz at 0.35 V, with a straight tuning curve."""
    def frequency(band, vctrl):
        return 2.0e9 + 0.17e9 * band + (0.0 if stuck else gain * (vctrl - 0.35))

    def steps(cfg, bands, vctrls, folder, **options):
        return [frequency(b, v) for b, v in zip(bands, vctrls)], np.array([])

    monkeypatch.setattr(duty, "vco_steps", steps)
    return frequency


def test_vctrl_search_finds_the_nearest_band_and_the_voltage(monkeypatch):
    print("checking the vctrl search on a known tuning curve")
    frequency = fake_vco(monkeypatch)
    band, vctrl = duty.find_vctrl({"vdd": 0.7}, "unused")

    # band 12 gives 4.04 GHz at the window's centre, the nearest to 4 GHz
    assert band == 12
    assert vctrl == pytest.approx(0.35 - 0.04 / 2.5, abs=1e-3)
    assert abs(frequency(band, vctrl) - duty.VCO_HZ) <= 2e-3 * duty.VCO_HZ


def test_vctrl_search_fails_when_the_frequency_does_not_move(monkeypatch):
    fake_vco(monkeypatch, stuck=True)
    with pytest.raises(MeasureError):
        duty.find_vctrl({"vdd": 0.7}, "unused")


def test_draw_decks_start_kicked_with_rstb_low():
    print("checking the kicked start of the VCO and duty decks")
    cfg = {"vdd": 0.7}
    vco = duty.vco_body(cfg, [13], [0.4], [(0.0, 1e-9)], 1e-9)
    assert ".ic v(xvco.ring0)=0" in vco and ".ic v(xvco.ring4)=0.7" in vco
    assert " uic" in vco and ".save v(ph0)" in vco

    body = duty.deck_body(cfg, 13, 0.4, [0.9e-9], [], 2e-9, initial=duty.kick(0.7), start_high=False)
    reset = next(line for line in body.splitlines() if line.startswith("Vrst"))
    assert reset.startswith("Vrst rstb_source 0 pwl(0 0 9e-10 0 ")
    assert ".save v(out)" in body and " uic" in body
