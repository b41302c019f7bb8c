# Divider rerun tests

import pytest

from model import blocks
from peafly import spice


def fake_runs(tmp_path, monkeypatch, logs):
    """Replace the divider's ngspice run with one that writes each log in turn and fails
    on every log but "done"."""
    steps = []

    def simulate(cfg, name, freq, releases, periods, step):
        steps.append(step)
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        text = logs[len(steps) - 1]
        (folder / "ngspice.log").write_text(text)
        if text != "done":
            raise spice.SimulationError(f"{name}: ngspice exited with 1")
        return {"time": []}, [{"ratio": 8}]

    monkeypatch.setattr(blocks.div_bench, "simulate", simulate)
    monkeypatch.setattr(blocks.spice, "progress", lambda text: None)
    return steps


def run(tmp_path):
    return blocks.divider_run({"dir": str(tmp_path)}, 4e9, [(8, 0.3)])


def test_steps():
    # a thirtieth of a 4 GHz period, then the divider bench's finer step
    assert blocks.DIVIDER_STEPS[0] == pytest.approx(8.333e-12, rel=1e-3)
    assert blocks.DIVIDER_STEPS[1] < blocks.DIVIDER_STEPS[0]


def test_first_run_is_kept(tmp_path, monkeypatch):
    steps = fake_runs(tmp_path, monkeypatch, ["done"])
    wave, plan = run(tmp_path)
    assert plan == [{"ratio": 8}]
    assert steps == [blocks.DIVIDER_STEPS[0]]


def test_stall_runs_again_at_finer_step(tmp_path, monkeypatch):
    stall = "doAnalyses: TRAN:  Timestep too small; trouble with node \"square0\""
    steps = fake_runs(tmp_path, monkeypatch, [stall, "done"])
    wave, plan = run(tmp_path)
    assert plan == [{"ratio": 8}]
    assert steps == list(blocks.DIVIDER_STEPS)


def test_second_stall_fails(tmp_path, monkeypatch):
    stall = "Timestep too small"
    steps = fake_runs(tmp_path, monkeypatch, [stall, stall])
    with pytest.raises(spice.SimulationError):
        run(tmp_path)
    assert len(steps) == 2


def test_other_failure_is_not_rerun(tmp_path, monkeypatch):
    steps = fake_runs(tmp_path, monkeypatch, ["Error: no such vector"])
    with pytest.raises(spice.SimulationError):
        run(tmp_path)
    assert len(steps) == 1
