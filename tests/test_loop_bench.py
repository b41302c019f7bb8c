# Loop bench tests

import numpy as np
import pytest

from benches import loop
from peafly.measure import MeasureError


def clock(period, stop, t0=0.0, step=1e-12, rise=10e-12):
    """A 0.7 V square wave rising at t0 + k*period."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - t0, period)
    v = 0.7 * (np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1))
    v[t < t0] = 0
    return t, v


def synthetic_probe(start):
    """Ring at 3 GHz at 0.30 V falling by 2.5 GHz/V, with vctrl 1 mV and the filter 2 mV
    below the start."""
    vctrl = start - 0.001
    return {"vctrl": vctrl, "freq": 3e9 - 2.5e9 * (vctrl - 0.30), "shared": start - 0.002}


def test_reference_edges_step_later_at_the_right_edge():
    print("reference edges with a 55 ps step at edge 3")
    edges = loop.reference_edges(5e-9)
    assert edges.size == loop.TRANSISTOR_CYCLES + 1
    gaps = np.diff(edges)
    assert gaps[1] == pytest.approx(loop.T_REF)
    assert gaps[2] == pytest.approx(loop.T_REF + 55e-12)
    assert gaps[3] == pytest.approx(loop.T_REF)
    assert edges[0] == pytest.approx(5e-9)


def test_lock_start_of_known_probes():
    print("lock start from a synthetic probe either side of the lock point")
    for start in (0.29, 0.31):
        vstart = loop.lock_start(start, synthetic_probe(start), 3e9, 2.5e9)
        # the ring is at 3 GHz where vctrl = 0.30 V, so the filter must share 0.30 V
        assert vstart == pytest.approx(0.302, abs=1e-6)
    higher = loop.lock_start(0.29, synthetic_probe(0.29), 3.05e9, 2.5e9)
    assert higher == pytest.approx(0.282, abs=1e-6)


def test_lock_start_rejects_bad_probes():
    probe = synthetic_probe(0.29)
    with pytest.raises(MeasureError):
        loop.lock_start(0.29, dict(probe, freq=np.nan), 3e9, 2.5e9)
    with pytest.raises(MeasureError):
        loop.lock_start(0.29, probe, 3e9, -2.5e9)
    with pytest.raises(MeasureError):
        loop.lock_start(0.29, probe, 4e9, 2.5e9)


def test_probe_result_of_a_known_ring():
    print("probe of a 3 GHz ring with a divided edge at 5.2 ns")
    t, ph0 = clock(1 / 3e9, 5.5e-9)
    _, fb = clock(4e-9, 5.5e-9, t0=1.2e-9)
    _, ref = clock(4e-9, 5.5e-9, t0=1.5e-9)
    wave = {"time": t, "ph0": ph0, "fb": fb, "ref": ref, "vctrl": np.full_like(t, 0.30),
            "mid": np.full_like(t, 0.31)}
    result = loop.probe_result(wave, 0.7, 1.5e-9)
    assert result["freq"] == pytest.approx(3e9, rel=1e-3)
    assert result["fb"] == pytest.approx(5.2e-9 + 5e-12, abs=0.5e-12)
    assert result["ref_delay"] == pytest.approx(5e-12, abs=0.5e-12)
    assert 0.30 < result["shared"] < 0.31
    wave["fb"] = np.zeros_like(t)
    short = loop.probe_result(wave, 0.7, 1.5e-9)
    assert short["fb"] is None
    assert short["freq"] == pytest.approx(3e9, rel=1e-3)
    wave["ref"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        loop.probe_result(wave, 0.7, 1.5e-9)


def test_count_errors_catches_a_missing_ring_edge():
    print("divider count of 12 ring cycles a period")
    ring = np.arange(1, 12 * 6) / 3e9
    fb = ring[::12] + 1e-12
    compared = fb[:4]
    assert loop.count_errors(fb, ring, compared, 12) == 0
    assert loop.count_errors(fb, np.delete(ring, 30), compared, 12) == 1
    assert loop.count_errors(fb, ring, compared, 11) == 5
    with pytest.raises(MeasureError):
        loop.count_errors(fb[:1], ring, compared, 12)


def test_fallback_repeats_only_on_a_collapsed_time_step(tmp_path):
    print("time step fallback")
    log = tmp_path / "ngspice.log"
    tried = []

    def collapses_above_2ps(step):
        tried.append(step)
        if step > 2e-12:
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
            raise loop.spice.SimulationError("run: ngspice exited with 1")
        log.write_text("peafly_end = 4.5e-08")
        return step

    logs = [log, tmp_path / "other.log"]
    assert loop.with_fallback(collapses_above_2ps, (3e-12, 2e-12), logs) == 2e-12
    assert tried == [3e-12, 2e-12]
    assert (tmp_path / "collapsed_3ps.log").exists()

    def other_error(step):
        tried.append(step)
        log.write_text("Error: no such vector")
        raise loop.spice.SimulationError("run: no such vector")

    tried.clear()
    with pytest.raises(loop.spice.SimulationError):
        loop.with_fallback(other_error, (5e-12, 4e-12, 2e-12), [log])
    assert tried == [5e-12]

    def always_collapses(step):
        tried.append(step)
        log.write_text("Timestep too small")
        raise loop.spice.SimulationError("run: ngspice exited with 1")

    tried.clear()
    with pytest.raises(loop.spice.SimulationError):
        loop.with_fallback(always_collapses, (3e-12, 2e-12), [log])
    assert tried == [3e-12, 2e-12]


def test_start_corners_hold_one_picosecond_steps():
    print("restart corners through the start")
    values = np.array(loop.start_corners(0.7).split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    assert times[0] == 0 and times[-1] == pytest.approx(0.45e-9)
    assert np.allclose(np.diff(times), 1e-12)
    assert np.all(levels == 0.7)


def test_steps_start_lower_at_ff_only():
    print("time steps at tt and ff")
    assert loop.steps_from({"name": "tt"}, "settle", loop.SETTLE_STEPS) == loop.SETTLE_STEPS
    assert loop.steps_from({"name": "ff"}, "settle", loop.SETTLE_STEPS) == (4e-12, 3e-12, 2e-12)
    assert loop.steps_from({"name": "ff"}, "transistor", loop.TRANSISTOR_STEPS) == (3e-12, 2e-12, 1.5e-12)


def test_lock_gate_needs_the_transistor_run_inside_the_window():
    print("lock gate with transistor runs inside and outside 20 ps")
    inside = np.array([2, 3, -55, -40, -20, -8, 1, 4, 3]) * 1e-12
    assert loop.lock_gate(26, inside, 0, True) == 26
    outside = np.array([2, 3, -55, -40, -30, -26, -24, -22, -21]) * 1e-12
    assert loop.lock_gate(26, outside, 0, True) == 0
    late = np.array([2, 3, -55, -40, -20, -8, 1, 4, 25]) * 1e-12
    assert loop.lock_gate(26, late, 0, True) == 0
    assert loop.lock_gate(26, inside, 1, True) == 0
    assert loop.lock_gate(26, inside, 0, False) == 0
    with pytest.raises(MeasureError):
        loop.lock_gate(26, inside[:2], 0, True)
    with pytest.raises(MeasureError):
        loop.lock_gate(26, np.append(inside, np.nan), 0, True)


def test_model_response_starts_at_minus_the_step_and_returns():
    print("model response to a 55 ps early divided edge")
    model = loop.linear.Loop(25e-6, 2.5e9, 12)
    times = loop.T_REF * np.arange(40)
    response = loop.model_response(model, 55e-12, times)
    assert response[0] == pytest.approx(-55e-12, rel=1e-3)
    assert response[3] > response[1] > -55e-12
    assert abs(response[-1]) < 10e-12


def test_start_kick_of_a_known_jump():
    print("vctrl 8 mV above C1 at the start")
    t = np.linspace(0, 1e-9, 1001)
    wave = {"time": t, "vctrl": np.where(t > 0.1e-9, 0.308, 0.300), "mid": np.full_like(t, 0.300)}
    assert loop.start_kick(wave) == pytest.approx(8e-3)
    wave["vctrl"] = np.where(t > 0.1e-9, 0.292, 0.300)
    assert loop.start_kick(wave) == pytest.approx(-8e-3)
    with pytest.raises(MeasureError):
        loop.start_kick({"time": t[:100], "vctrl": wave["vctrl"][:100], "mid": wave["mid"][:100]})


def test_settled_sign_passes_an_overshoot_toward_the_offset():
    print("overshoot past zero toward a 11.9 ps settled offset, and a true wrong sign")
    errors = np.array([-46.2, -37.3, -26.9, -17.1, -9.2, -2.7, 2.1, 5.5]) * 1e-12
    charges = np.array([1.2, 0.9, 0.7, 0.5, 0.3, 0.15, 0.08, 0.03]) * 1e-15
    assert loop.settled_sign(errors, charges, 11.9e-12) == (True, 8)
    assert loop.measure.correction_sign(errors, charges)[0] is False
    wrong = charges.copy()
    wrong[2] = -0.7e-15
    assert loop.settled_sign(errors, wrong, 11.9e-12)[0] is False
    late = np.append(errors[:-1], 20e-12)
    assert loop.settled_sign(late, charges, 11.9e-12)[0] is False
    assert loop.settled_sign(late, np.append(charges[:-1], -0.03e-15), 11.9e-12) == (True, 8)


def test_settled_sign_with_an_early_offset():
    print("decay from a 55 ps early step toward a -6 ps settled offset")
    errors = np.array([-61.0, -45.0, -30.0, -18.0, -10.0, -5.2]) * 1e-12
    charges = np.array([1.0, 0.8, 0.5, 0.3, 0.1, 0.01]) * 1e-15
    assert loop.settled_sign(errors, charges, -6e-12) == (True, 4)
    assert loop.settled_sign(errors, -charges, -6e-12)[0] is False
    with pytest.raises(MeasureError):
        loop.settled_sign(errors, charges, np.nan)
    with pytest.raises(MeasureError):
        loop.settled_sign(errors, charges[:-1], -6e-12)


def raw_text(names, points):
    """An ASCII raw file of ngspice with the given variables and rows."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(points):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_read_state_takes_the_last_point(tmp_path):
    print("state of three nodes at the last of two points")
    names = ["time", "v(vctrl)", "v(xloop.xvco.ring0)", "v(n.xloop.xbias.nm1#di)", "i(vdd)"]
    path = tmp_path / "state.raw"
    path.write_text(raw_text(names, [[0.44e-9, 0.30, 0.1, 0.7, -1e-4],
                                     [0.45e-9, 0.31, 0.2, 0.6, -2e-4]]))
    state = loop.read_state(path)
    assert state == {"vctrl": pytest.approx(0.31), "xloop.xvco.ring0": pytest.approx(0.2)}


def test_read_state_fails_on_missing_or_garbled_files(tmp_path):
    names = ["time", "v(vctrl)"]
    with pytest.raises(loop.spice.SimulationError):
        loop.read_state(tmp_path / "none.raw")
    short = tmp_path / "short.raw"
    short.write_text(raw_text(names, [[0.45e-9, 0.31]]).rsplit("\t", 1)[0])
    with pytest.raises(MeasureError):
        loop.read_state(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(raw_text(names, [[0.45e-9, 0.31]]).replace("3.100000e-01", "nan"))
    with pytest.raises(MeasureError):
        loop.read_state(garbled)
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: test\n")
    with pytest.raises(MeasureError):
        loop.read_state(empty)
