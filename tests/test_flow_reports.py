# Flow report readers

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from peafly import flow_reports  # noqa: E402


def table(rows):
    lines = ["Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{name:<30}{value:>14.2f}" for name, value in rows]
    return "\n".join(lines) + "\n"


def slack_report(values):
    """A per-corner report whose ctlclk group carries the given slack and every other group more."""
    parts = ["Worst slack of each path group after detailed routing"]
    for scene in ("slow", "fast"):
        for side in ("max", "min"):
            worst = values[(scene, side)]
            parts.append(f"\n== scene {scene} path_delay {side}")
            parts.append(table([("asynchronous", worst + 300.0), ("ctlclk", worst),
                                ("pclk", worst + 12.5)]))
    parts.append("\n== worst path, scene slow path_delay max\nStartpoint: x\nslack (MET)\n")
    return "\n".join(parts)


KNOWN = {("slow", "max"): 812.25, ("slow", "min"): 14.5,
         ("fast", "max"): 1900.0, ("fast", "min"): -3.75}


def test_worst_group_of_each_scene_and_side():
    worst = flow_reports.corner_slacks(slack_report(KNOWN))
    assert worst == KNOWN


def test_worst_is_found_in_either_order():
    first = table([("a", 10.0), ("b", -20.0)])
    second = table([("a", -20.0), ("b", 10.0)])
    for block in (first, second):
        report = "== scene slow path_delay max\n" + block
        for scene, side in KNOWN:
            if (scene, side) != ("slow", "max"):
                report += f"\n== scene {scene} path_delay {side}\n" + table([("g", 1.0)])
        assert flow_reports.corner_slacks(report)[("slow", "max")] == -20.0


def test_missing_scene_fails():
    text = slack_report(KNOWN).replace("== scene fast path_delay min", "== scene typ path_delay min")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_slacks(text)


def test_empty_section_fails():
    text = slack_report(KNOWN).replace("== scene fast path_delay max",
                                       "== scene fast path_delay max\n\n== note")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_slacks(text)


def test_garbled_row_fails():
    text = slack_report(KNOWN).replace("812.25", "812.2x")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_slacks("")


DRC_TWO = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
violation type: Metal Spacing
\tsrcs: net3 net4
\tbbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer M3
"""


def test_route_violations_agree():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert flow_reports.route_violations(metrics, DRC_TWO) == 2
    clean = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow_reports.route_violations(clean, "") == 0


def test_route_violations_disagree_fails():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(metrics, DRC_TWO)


def test_route_metrics_missing_or_garbled_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(json.dumps({"other": 1}), "")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations("{not json", "")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(json.dumps({"detailedroute__route__drc_errors": "N/A"}), "")


def test_design_size():
    metrics = json.dumps({"finish__design__instance__count__stdcell": 9012,
                          "finish__design__instance__area__stdcell": 1074.5})
    assert flow_reports.design_size(metrics) == {"cells": 9012.0, "area_um2": 1074.5}
    with pytest.raises(flow_reports.ReportError):
        flow_reports.design_size(json.dumps({"finish__design__instance__count__stdcell": 1}))


def load_flow_script():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "flow" / "flow.py"
    spec = importlib.util.spec_from_file_location("flow_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    flow = load_flow_script()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        flow.run_steps(tmp_path)


def test_flow_with_a_missing_report_fails(tmp_path):
    flow = load_flow_script()
    with pytest.raises(FileNotFoundError):
        flow.figures(tmp_path)


def test_bench_figures_in_ns():
    flow = load_flow_script()
    found = flow.bench_figures(KNOWN, 3, {"cells": 10.0, "area_um2": 2.5})
    assert found["setup_slack_slow_ns"] == pytest.approx(0.81225)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0145)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.9)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.00375)
    assert found["route_violations"] == 3


def test_flow_threads_from_jobs(monkeypatch):
    flow = load_flow_script()
    monkeypatch.delenv("PEAFLY_FLOW_THREADS", raising=False)
    monkeypatch.setenv("PEAFLY_JOBS", "3")
    assert flow.threads() == 3
    monkeypatch.delenv("PEAFLY_JOBS")
    assert flow.threads() == 2


def test_flow_threads_of_its_own_come_first(monkeypatch):
    flow = load_flow_script()
    monkeypatch.setenv("PEAFLY_JOBS", "2")
    monkeypatch.setenv("PEAFLY_FLOW_THREADS", "8")
    assert flow.threads() == 8
    monkeypatch.setenv("PEAFLY_FLOW_THREADS", "5")
    monkeypatch.setenv("PEAFLY_JOBS", "7")
    assert flow.threads() == 5


@pytest.mark.parametrize("name", ["PEAFLY_JOBS", "PEAFLY_FLOW_THREADS"])
@pytest.mark.parametrize("value", ["", "two", "0", "-1"])
def test_flow_garbled_jobs_fail(monkeypatch, name, value):
    flow = load_flow_script()
    monkeypatch.delenv("PEAFLY_FLOW_THREADS", raising=False)
    monkeypatch.setenv(name, value)
    with pytest.raises(ValueError):
        flow.threads()
