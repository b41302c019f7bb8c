# Duty bench timing and decks

from pathlib import Path

import numpy as np
import pytest

from benches import duty
from peafly import fa_measure as fm
from peafly.measure import MeasureError

STEP = 31.25e-12
ADDER = Path(__file__).resolve().parents[1] / "ip" / "fa.spice"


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

    body = duty.deck_body(cfg, 13, 0.4, [0.9e-9], [], 2e-9, duty.start_state(cfg, corrupt=False))
    reset = next(line for line in body.splitlines() if line.startswith("Vrst"))
    assert reset.startswith("Vrst rstb_source 0 pwl(0 0 9e-10 0 ")
    assert ".save v(out)" in body and " uic" in body
    assert ".ic v(xvco.ring4)=0.7" in body and ".ic v(xfa.rs1)=0" in body and ".ic v(xfa.zaqb)=0.7" in body
    adder = next(line for line in body.splitlines() if line.startswith("Xfa "))
    assert adder.split()[-4:] == ["ack", "clk", "out", "fa"]
    assert "Xout vdd 0 clk out outbuf" in body


def test_start_state_sets_consistent_or_corrupted_toggles():
    print("checking the initial conditions of the adder decks")
    cfg = {"vdd": 0.7}
    good = duty.start_state(cfg, corrupt=False)
    bad = duty.start_state(cfg, corrupt=True)
    assert set(good) == set(bad)
    assert [good[n] for n in ("xfa.zaq", "xfa.zaqb", "xfa.zbq", "xfa.zbqb")] == [0.0, 0.7, 0.0, 0.7]
    assert [bad[n] for n in ("xfa.zaq", "xfa.zaqb", "xfa.zbq", "xfa.zbqb")] == [0.0, 0.0, 0.7, 0.0]

    # in reset, the go toggles equal, and load, sample and ack low in both
    outputs = {"tc": "xfa.tcq", "tb": "xfa.tbq", "ta": "xfa.tag"}
    flops = set(outputs.values())
    flops |= {f"xfa.x{toggle}.{node}" for toggle in outputs for node in ("m", "mb", "s")}
    for state in (good, bad):
        assert state["xvco.ring0"] == 0.0 and state["xvco.ring4"] == 0.7
        assert state["xfa.rs1"] == state["xfa.rs2"] == 0.0
        assert {n for n in state if n.startswith(("xfa.t", "xfa.xt"))} == flops
        for toggle, output in outputs.items():
            assert state[output] == state[f"xfa.x{toggle}.m"] == 0.0
            assert state[f"xfa.x{toggle}.mb"] == state[f"xfa.x{toggle}.s"] == 0.7
        assert state["load"] == state["xfa.sq"] == state["xfa.ackq"] == 0.0


def subcircuits(text):
    """Ports, instances and nodes of each subcircuit in a netlist, with names in lower case."""
    # join continuation lines and drop comments
    lines = []
    for line in text.lower().splitlines():
        line = line.partition("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    # collect each subcircuit's ports, instances and nodes
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = found[words[1]] = {"ports": set(words[2:]), "instances": {}, "nodes": set()}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            pins = [w for w in words[1:] if "=" not in w]
            current["instances"][words[0]] = pins[-1]
            current["nodes"] |= set(pins[:-1])
        elif current is not None and words[0][0] in "nrc":
            current["nodes"] |= set(words[1:5 if words[0][0] == "n" else 3])
    return found


def test_adder_start_names_internal_nodes_of_the_netlist():
    print("checking the adder's initial-condition nodes against the netlist")
    cells = subcircuits(ADDER.read_text())
    for node in duty.ADDER_START:
        if not node.startswith("xfa."):
            assert node == "load"
            continue
        # follow the instance path down to the cell that owns the node
        *path, name = node.split(".")[1:]
        cell = cells["fa"]
        for instance in path:
            assert instance in cell["instances"], node
            cell = cells[cell["instances"][instance]]
        assert name in cell["nodes"] and name not in cell["ports"], node


def test_reset_points_follow_releases_and_falls():
    print("checking the rstb source")
    points = duty.reset_points(0.7, [1e-9, 5e-9], [3e-9])
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + duty.EDGE, 0.7), (3e-9, 0.7), (3e-9 + duty.EDGE, 0.0),
                      (5e-9, 0.0), (5e-9 + duty.EDGE, 0.7)]
    assert duty.reset_points(0.7, [1e-9], []) == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + duty.EDGE, 0.7)]

    # two releases without a fall, and a fall before any release
    with pytest.raises(MeasureError):
        duty.reset_points(0.7, [1e-9, 2e-9], [])
    with pytest.raises(MeasureError):
        duty.reset_points(0.7, [2e-9], [1e-9])


def source_points(lines, name):
    line = next(x for x in lines if x.startswith(f"V{name} "))
    values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_words_lead_the_load_by_the_given_lead():
    print("checking the word lead")
    lines = duty.stimulus(0.7, [1e-9], [(3e-9, 17, 2)])
    assert duty.WORD_LEAD == 0.5e-9
    assert source_points(lines, "f0")[1:] == [(2.5e-9, 0.0), (2.5e-9 + duty.EDGE, 0.7)]
    assert source_points(lines, "d1")[1:] == [(2.5e-9, 0.0), (2.5e-9 + duty.EDGE, 0.7)]
    assert source_points(lines, "load")[1:] == [(3e-9, 0.0), (3e-9 + duty.EDGE, 0.7)]
    lines = duty.stimulus(0.7, [1e-9], [(3e-9, 17, 2)], lead=duty.SWEEP_WORD_LEAD)
    assert source_points(lines, "f0")[1][0] == pytest.approx(2.9e-9)
    with pytest.raises(MeasureError):
        duty.stimulus(0.7, [1e-9], [(3e-9, 15, 0)])


def test_nominal_lag_by_corner():
    print("checking the corner's output lag")
    assert [duty.nominal_lag({"name": c}) for c in ("tt", "ss", "ff")] == [3.4, 4.6, 2.7]
    with pytest.raises(MeasureError):
        duty.nominal_lag({"name": "sf"})


# At ss the words settle 8.35 steps before their commit when the release comes less than 0.65
# step before a ph3 edge, because with the commit a VCO cycle ahead the ack margin and the
# settle rule leave a window narrower than the spread over release phases. The case stays in,
# listed as a miss.
SETTLE_MISS = pytest.mark.xfail(strict=True, reason="words settle 8.35 steps before their commit at ss "
                                                    "for a release within 0.65 step before ph3")


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss", marks=SETTLE_MISS), "ff"])
def test_dmode_schedule_places_loads_after_the_modelled_rise(corner):
    print(f"checking the Dmode loads at {corner}")
    lag = duty.NOMINAL_LAGS[corner]
    release = 1e-9
    loads, stop = duty.dmode_schedule(STEP, release, lag)

    # the first output rise comes 41 steps plus the lag after a release 4 steps after ph3
    first = 41 + lag + duty.AFTER_RISE
    assert [(t - release) / STEP for t, _, _ in loads] == pytest.approx([first + 32 * k for k in range(7)])
    assert [(f, d) for _, f, d in loads] == [(16, d) for d in range(1, 8)]
    assert (stop - release) / STEP == pytest.approx(301 - 0.125 + fm.PHASES)

    # the words settle at least 9 steps before the commit that takes them, at every release phase
    lead = duty.SWEEP_WORD_LEAD / STEP
    for phase in np.arange(0, fm.PHASES, 0.125):
        start = 83 + phase
        steps = [(start + (t - release) / STEP, f, d) for t, f, d in loads]
        a, _, _, _ = fm.simulate(60, loads=steps, release=start, lag=lag)
        for time, _, _ in steps:
            taken = a[a + lag >= time][1]
            assert taken - fm.COMMIT_LEAD - (time - lead) >= 9


def test_expected_periods_name_each_dmode_twice_and_the_acks():
    print("checking the model's periods on a measured grid")
    lag = 3.4
    grid = fm.PhaseGrid(np.arange(60) * 8 * STEP)
    release = 83.5 * STEP
    loads, _ = duty.dmode_schedule(STEP, release, lag)
    edges, dmodes, acked = duty.expected_periods(grid, loads, release, lag)
    assert dmodes[:16] == [d for d in range(8) for _ in range(2)]

    # the first A edge comes 32 steps after the start of the cycle of the ck3 edge at 99
    assert edges[0] == pytest.approx(128 * STEP)
    assert np.allclose(np.diff(edges[:17]), 16 * STEP)
    assert acked == pytest.approx(edges[2:16:2])
