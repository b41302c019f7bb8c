# Noise run measurement tests

import numpy as np
import pytest

from peafly import mismatch, noise_runs
from peafly.measure import MeasureError

PERIOD = 250e-12

CHAIN = """* test chain
.subckt chain vdd vss a y
Np1 b a vdd vdd pmos_lvt l=20n nfin=2
Nn1 b a vss vss nmos_lvt l=20n nfin=2
Np2 c b vdd vdd pmos_lvt l=20n nfin=2
Nn2 c b vss vss nmos_lvt l=20n nfin=2
Nk1 c d vdd vdd pmos_lvt l=20n nfin=1
Np3 y c vdd vdd pmos_lvt l=20n nfin=2
Nn3 y c vss vss nmos_lvt l=20n nfin=2
Cw1 b vss 0.15f
.ends chain
"""


def edge_train(kicks, shifts, count=120, disturb=0.0):
    """Edges every PERIOD, each kick delaying all later edges by its shift, and the edge
    right after a kick moved by disturb more while the amplitude recovers."""
    edges = 1e-9 + np.arange(count) * PERIOD
    for t, s in zip(kicks, shifts):
        edges = edges + np.where(edges > t, s, 0.0)
        first = np.nonzero(edges > t)[0][0]
        edges[first] += disturb
    return edges


def test_kick_shifts_are_recovered_with_their_sign():
    print("24 kicks with known delays and advances")
    kicks = noise_runs.kick_times(2e-9, PERIOD, 24, 3)
    shifts = 1e-15 * np.linspace(-500, 300, 24)
    edges = edge_train(kicks, shifts, disturb=200e-15)
    found, period, residual = noise_runs.phase_shifts(edges, kicks, PERIOD)
    assert np.allclose(found, shifts, atol=1e-18)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-18


def test_kick_shift_of_twice_the_size_is_told_apart():
    print("shift of 100 fs against 200 fs")
    kicks = noise_runs.kick_times(2e-9, PERIOD, 24, 3)
    small = noise_runs.phase_shifts(edge_train(kicks, np.full(24, 100e-15)), kicks, PERIOD)[0]
    large = noise_runs.phase_shifts(edge_train(kicks, np.full(24, 200e-15)), kicks, PERIOD)[0]
    assert np.allclose(large, 2 * small, rtol=1e-6)


def test_missing_edge_fails():
    print("edge train with one edge missing")
    kicks = noise_runs.kick_times(2e-9, PERIOD, 24, 3)
    edges = np.delete(edge_train(kicks, np.zeros(24)), 40)
    with pytest.raises(MeasureError):
        noise_runs.phase_shifts(edges, kicks, PERIOD)


def test_kicks_walk_once_through_the_cycle():
    print("kick phases against the edges, 3 and 2 cycles apart")
    edges = 1e-9 + np.arange(400) * PERIOD
    for spacing in (3, 2):
        kicks = noise_runs.kick_times(2e-9 + 10e-12, PERIOD, 20, spacing)
        phases = noise_runs.kick_phases(edges, kicks, PERIOD)
        assert phases[0] == pytest.approx(10e-12 / PERIOD)
        assert np.allclose(np.diff(phases), 1 / 20)


def test_kicks_a_fraction_of_a_cycle_apart_are_refused():
    print("spacing of 2.25 cycles, which would land the kicks on ten phases twice")
    with pytest.raises(MeasureError):
        noise_runs.kick_times(2e-9, PERIOD, 20, 2.25)


def test_spectrum_file_is_read_and_squared(tmp_path):
    print("noise file of two columns")
    freq = np.logspace(3, 10, 36)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([freq, np.full(freq.shape, 3e-12)]))
    f, density = noise_runs.read_spectrum(path)
    assert np.allclose(f, freq)
    assert np.allclose(density[:, 0], 9e-24)


def test_missing_spectrum_file_fails(tmp_path):
    print("missing noise file")
    with pytest.raises(MeasureError):
        noise_runs.read_spectrum(tmp_path / "none.txt")


def test_garbled_spectrum_file_fails(tmp_path):
    print("garbled, short, negative and wrongly shaped noise files")
    freq = np.logspace(3, 10, 36)
    good = np.column_stack([freq, np.full(freq.shape, 3e-12)])
    path = tmp_path / "noise.txt"

    text = "\n".join(f"{a:.6e} {b:.6e}" for a, b in good)
    path.write_text(text.replace("3.000000e-12", "3.0e-1x", 1))
    with pytest.raises(MeasureError):
        noise_runs.read_spectrum(path)

    np.savetxt(path, good[:5])
    with pytest.raises(MeasureError):
        noise_runs.read_spectrum(path)

    bad = good.copy()
    bad[7, 1] = -1e-12
    np.savetxt(path, bad)
    with pytest.raises(MeasureError):
        noise_runs.read_spectrum(path)

    np.savetxt(path, good)
    with pytest.raises(MeasureError):
        noise_runs.read_spectrum(path, columns=2)


def test_log_values_are_read_and_garbage_fails():
    print("values printed in a log")
    assert noise_runs.read_values("peafly_up = 2.5E-05\npeafly_dn = 2.4e-05\n", "peafly") == {
        "up": 2.5e-5, "dn": 2.4e-5}
    with pytest.raises(MeasureError):
        noise_runs.read_values("peafly_up = nan5x\n", "peafly")
    with pytest.raises(MeasureError):
        noise_runs.read_values("nothing here\n", "peafly")


def test_white_and_flicker_are_split():
    print("density of 1e-23 plus 1e-17/f")
    freq = np.logspace(3, 10, 36)
    white, flicker = noise_runs.split_flicker(freq, 1e-23 + 1e-17 / freq)
    assert white == pytest.approx(1e-23, rel=0.01)
    assert flicker[0] == pytest.approx(1e-20, rel=0.01)


def test_edge_noise_scales_with_current_and_slope():
    print("edge noise at 10 uA and 20 uA")
    var1, fl1 = noise_runs.edge_noise(10e-6, 1e-23, np.array([1e-20]), 2e10, 0.7)
    var2, fl2 = noise_runs.edge_noise(20e-6, 1e-23, np.array([1e-20]), 2e10, 0.7)
    window = 0.35 / 2e10
    assert var1 == pytest.approx(0.5 * 1e-23 * window / 1e-10)
    assert var1 == pytest.approx(4 * var2)
    assert fl1[0] == pytest.approx(1e-20 * (window / 10e-6) ** 2)
    with pytest.raises(MeasureError):
        noise_runs.edge_noise(0.0, 1e-23, np.array([1e-20]), 2e10, 0.7)


def test_chain_is_traced_back_to_its_input(tmp_path):
    print("three inverters, with a keeper input that crossed earlier")
    path = tmp_path / "chain.spice"
    path.write_text(CHAIN)
    lines = noise_runs.subckt_lines(path, "chain")
    edges = {"a": [1.00e-9], "b": [1.02e-9], "c": [1.04e-9], "d": [1.01e-9], "y": [1.06e-9]}
    chain = noise_runs.trace_chain(lines[1:-1], edges, "y", 1.06e-9, stop_nets=("a",))
    assert [n for n, _ in chain] == ["a", "b", "c", "y"]


def test_chain_takes_the_later_neighbour_in_either_order(tmp_path):
    print("keeper input crossing after and before the stage input")
    path = tmp_path / "chain.spice"
    path.write_text(CHAIN)
    lines = noise_runs.subckt_lines(path, "chain")[1:-1]
    later_d = {"a": [1.00e-9], "b": [1.02e-9], "d": [1.03e-9], "c": [1.04e-9]}
    assert [n for n, _ in noise_runs.trace_chain(lines, later_d, "c", 1.04e-9, ("a",))] == ["d", "c"]
    later_b = {"a": [1.00e-9], "b": [1.03e-9], "d": [1.02e-9], "c": [1.04e-9]}
    assert [n for n, _ in noise_runs.trace_chain(lines, later_b, "c", 1.04e-9, ("a",))] == [
        "a", "b", "c"]


def test_probe_copy_brings_nets_out_and_splits_a_drain(tmp_path):
    print("probe copy of the test chain")
    path = tmp_path / "chain.spice"
    path.write_text(CHAIN)
    text = noise_runs.probe_cell(path, "chain", ["b", "c"], {"Np3": (1, "yp")})
    assert text.splitlines()[0] == ".subckt chain_probe vdd vss a y b c yp"
    assert "Np3 yp c vdd vdd" in text
    with pytest.raises(MeasureError):
        noise_runs.probe_cell(path, "chain", ["nonet"])
    with pytest.raises(MeasureError):
        noise_runs.subckt_lines(path, "nocell")
    assert noise_runs.block_nets(path, "chain") == ["b", "c", "d"]


def test_kicks_too_close_for_a_clean_edge_fail():
    print("two kicks half a cycle apart")
    kicks = np.array([2e-9, 2e-9 + PERIOD / 2])
    with pytest.raises(MeasureError):
        noise_runs.phase_shifts(edge_train(kicks, [1e-13, 1e-13]), kicks, PERIOD)


def test_bench_devices_carry_junction_geometry():
    print("device lines of the ring loads, phase drivers and ISF deck")
    cfg = {"vdd": 0.7}
    lines = noise_runs.ring_loads() + noise_runs.phase_driver_lines(4e9, 0.7, ["dv0", "dv1"])
    lines += noise_runs.isf_body(cfg, 13, 0.38, [2e-9], 3e-9).splitlines()
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) >= 36
    for line in devices:
        nfin = line.split("nfin=")[1].split()[0]
        for key in ("asej", "adej"):
            assert f"{key}={{aj({nfin})}}" in line
        for key in ("psej", "pdej"):
            assert f"{key}={{pj({nfin})}}" in line


HIERARCHY = """* two stages of unit inverters
.subckt unit vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt stages vdd vss in out
Xa vdd vss in mid unit
Xb vdd vss mid out unit
.ends
"""


def test_chain_through_sub_circuits_needs_the_flat_block(tmp_path):
    print("two unit inverters instanced in a block, traced before and after flattening")
    edges = {"in": [1.00e-9], "mid": [1.02e-9], "out": [1.04e-9]}
    path = tmp_path / "stages.spice"
    path.write_text(HIERARCHY)
    lines = noise_runs.subckt_lines(path, "stages")[1:-1]
    assert [n for n, _ in noise_runs.trace_chain(lines, edges, "out", 1.04e-9, ("in",))] == ["out"]
    path.write_text(mismatch.flatten(HIERARCHY))
    lines = noise_runs.subckt_lines(path, "stages")[1:-1]
    assert [n for n, _ in noise_runs.trace_chain(lines, edges, "out", 1.04e-9, ("in",))] == [
        "in", "mid", "out"]


def pulse_wave(edges, start=0.0, stop=1e-9, vdd=0.7):
    """A logic wave from start to stop that toggles at each of edges, with 10 ps ramps."""
    time = np.linspace(start, stop, 2001)
    level = np.zeros_like(time)
    for at in edges:
        level = np.where(time >= at, vdd - level, level)
    return time, np.convolve(level, np.ones(21) / 21, mode="same")


def test_single_pulse_gives_its_rise_and_fall():
    print("one pulse from 0.5 to 0.55 ns after inputs at 0.4 ns")
    time, wave = pulse_wave([0.5e-9, 0.55e-9])
    rise, fall = noise_runs.single_pulse(time, wave, 0.35, 0.4e-9, "up")
    assert rise == pytest.approx(0.5e-9, abs=1e-12)
    assert fall - rise == pytest.approx(50e-12, abs=1e-12)


def test_single_pulse_refuses_a_start_out_of_idle():
    print("output high at the start, falling before the inputs, then one pulse")
    time, wave = pulse_wave([0.2e-9, 0.5e-9, 0.55e-9])
    with pytest.raises(MeasureError, match="not idle"):
        noise_runs.single_pulse(time, 0.7 - wave, 0.35, 0.4e-9, "dn")
    with pytest.raises(MeasureError, match="not idle"):
        noise_runs.single_pulse(time, wave, 0.35, 0.4e-9, "dn")


def test_single_pulse_needs_exactly_one_rise_after_the_inputs():
    print("no pulse, two pulses and a fall with no rise")
    time, flat = pulse_wave([])
    with pytest.raises(MeasureError, match="0 rising"):
        noise_runs.single_pulse(time, flat, 0.35, 0.4e-9, "dn")
    time, twice = pulse_wave([0.5e-9, 0.55e-9, 0.7e-9, 0.75e-9])
    with pytest.raises(MeasureError, match="2 rising"):
        noise_runs.single_pulse(time, twice, 0.35, 0.4e-9, "up")
    time, held = pulse_wave([0.5e-9])
    with pytest.raises(MeasureError, match="0 falling"):
        noise_runs.single_pulse(time, held, 0.35, 0.4e-9, "up")
