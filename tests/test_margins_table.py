# Wire-load margins table

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import margins_table  # noqa: E402

MAX_ROW = {"name": "pump_mismatch", "figure": "cp.mismatch_pct", "max": 5, "unit": "%"}
MIN_ROW = {"name": "range_high", "figure": "vco.fmax_ghz", "min": 4.0, "unit": "GHz"}
TT_ROW = {"name": "power", "figure": "power.total_mw", "max": 12, "unit": "mW", "corners": ["tt"]}
LOGIC_ROW = {"name": "logic_cases", "figure": "logic.cases", "min": 6}


def save_run(folder, bench, corner, load, figures, code=0, tail=""):
    wire = {"w015": "0.15e-15", "w030": "0.3e-15"}[load]
    name = f"{bench}.{corner}.{load}"
    (folder / f"{name}.txt").write_text(
        f"commit 0123abcd\nwire_cap {wire}\n{bench} {corner}: shortened\n"
        f"row x, met on the schematic\ncpu 30.0 6.0\nexit {code}\n")
    log = folder / name / "spec" / bench / f"{corner}_wire_cap_{wire}" / "command.log"
    log.parent.mkdir(parents=True)
    lines = ["# progress"] + [f"{k} = {v}" for k, v in figures.items()]
    log.write_text("\n".join(lines) + "\n" + tail)


def cells(markdown, label, corner):
    for line in markdown.splitlines():
        parts = [p.strip() for p in line.strip("|").split("|")]
        if parts[0].startswith(label) and parts[1] == corner:
            return parts
    raise AssertionError(f"no line for {label} at {corner}")


def test_margin_and_move_of_a_max_and_a_min_row(tmp_path):
    print("# max row falls in margin, min row falls in margin")
    save_run(tmp_path, "cp", "tt", "w015", {"mismatch_pct": 1.0, "cpu_s": 30, "wall_s": 31})
    save_run(tmp_path, "cp", "tt", "w030", {"mismatch_pct": 1.5, "cpu_s": 30, "wall_s": 31})
    save_run(tmp_path, "vco", "tt", "w015", {"fmax_ghz": 4.5, "cpu_s": 30, "wall_s": 31})
    save_run(tmp_path, "vco", "tt", "w030", {"fmax_ghz": 4.2, "cpu_s": 30, "wall_s": 31})
    text = margins_table.markdown(margins_table.runs_in(tmp_path), [MAX_ROW, MIN_ROW], "Summary.")
    assert cells(text, "pump_mismatch", "tt")[2:7] == ["1", "4", "1.5", "3.5", "+0.5"]
    assert cells(text, "range_high", "tt")[2:7] == ["4.5", "0.5", "4.2", "0.2", "-0.3"]
    assert cells(text, "range_high", "tt")[7] == "vco.tt.w015, vco.tt.w030"


def test_missed_limit_is_negative(tmp_path):
    save_run(tmp_path, "vco", "ss", "w015", {"fmax_ghz": 4.1, "cpu_s": 1, "wall_s": 1})
    save_run(tmp_path, "vco", "ss", "w030", {"fmax_ghz": 3.9, "cpu_s": 1, "wall_s": 1})
    text = margins_table.markdown(margins_table.runs_in(tmp_path), [MIN_ROW], "Summary.")
    line = cells(text, "range_high", "ss")
    assert line[3] == "0.1" and line[5] == "-0.1 (missed)"


def test_limit_only_at_its_corners(tmp_path):
    save_run(tmp_path, "power", "ss", "w015", {"total_mw": 1.0, "cpu_s": 1, "wall_s": 1})
    text = margins_table.markdown(margins_table.runs_in(tmp_path), [TT_ROW], "Summary.")
    assert cells(text, "power", "ss")[2:6] == ["1", "no limit at ss", "not run", "no limit at ss"]
    assert cells(text, "power", "tt")[2:5] == ["not run", "not run", "not run"]


def test_missing_and_failed_runs_are_printed(tmp_path):
    save_run(tmp_path, "cp", "tt", "w015", {"mismatch_pct": 1.0, "cpu_s": 1, "wall_s": 1})
    save_run(tmp_path, "cp", "tt", "w030", {"mismatch_pct": 2.0}, code=1, tail="cp bench failed: no edge\n")
    runs = margins_table.runs_in(tmp_path)
    text = margins_table.markdown(runs, [MAX_ROW, LOGIC_ROW], "Summary.")
    assert cells(text, "pump_mismatch", "tt")[4:7] == ["failed (exit 1)", "failed (exit 1)", "none"]
    assert cells(text, "pump_mismatch", "ss")[2] == "not run"
    assert "| cp.tt.w030 | cp | tt | 0.30 fF | 0123abcd | schematic | failed (exit 1): no edge | 0.6 |" in text
    assert "| duty.ff.w030 | duty | ff | 0.30 fF | none | schematic | not run | none |" in text
    assert "not run here: logic_cases." in text


def test_completed_run_with_missed_row_keeps_figures(tmp_path):
    save_run(tmp_path, "cp", "tt", "w030", {"mismatch_pct": 6.0, "cpu_s": 1, "wall_s": 1}, code=1)
    text = margins_table.markdown(margins_table.runs_in(tmp_path), [MAX_ROW], "Summary.")
    assert cells(text, "pump_mismatch", "tt")[4:6] == ["6", "-1 (missed)"]


def test_worst_magnitude_in_both_orders():
    run = {"figures": {"dmode0_odd_mean_pct": 0.2, "dmode1_even_mean_pct": -0.5}}
    assert margins_table.value_of(run, "dmode*_mean_pct") == -0.5
    run = {"figures": {"dmode0_odd_mean_pct": -0.5, "dmode1_even_mean_pct": 0.2}}
    assert margins_table.value_of(run, "dmode*_mean_pct") == -0.5
    run = {"figures": {"restart_worst_ps": -12.5, "delta_ps": 31.25}}
    assert margins_table.margin(-12.5, {"abs_max": "div.delta_ps"}, run) == pytest.approx(18.75)


def test_garbled_log_fails(tmp_path):
    save_run(tmp_path, "cp", "tt", "w015", {"mismatch_pct": "0.5x", "cpu_s": 1, "wall_s": 1})
    with pytest.raises(margins_table.MarginError, match="not a number"):
        margins_table.runs_in(tmp_path)


def test_truncated_run_fails(tmp_path):
    save_run(tmp_path, "cp", "tt", "w015", {"mismatch_pct": 0.5})
    with pytest.raises(margins_table.MarginError, match="complete set"):
        margins_table.runs_in(tmp_path)
    path = tmp_path / "cp.tt.w015.txt"
    path.write_text(path.read_text().replace("exit 0\n", ""))
    with pytest.raises(margins_table.MarginError, match="no exit line"):
        margins_table.runs_in(tmp_path)


def test_mislabelled_load_fails(tmp_path):
    save_run(tmp_path, "cp", "tt", "w030", {"mismatch_pct": 0.5, "cpu_s": 1, "wall_s": 1})
    path = tmp_path / "cp.tt.w030.txt"
    path.write_text(path.read_text().replace("0.3e-15", "0.15e-15"))
    with pytest.raises(margins_table.MarginError, match="wire_cap"):
        margins_table.runs_in(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(margins_table.MarginError):
        margins_table.runs_in(tmp_path)
    with pytest.raises(margins_table.MarginError):
        margins_table.runs_in(tmp_path / "nowhere")
    assert margins_table.main(["margins_table.py", str(tmp_path / "nowhere"), str(tmp_path / "m.md")]) == 1


def test_every_locked_row_is_read():
    names = {row["name"] for row in margins_table.spec_rows()}
    assert {"range_low", "jitter", "power", "pump_mismatch", "route_violations"} <= names


def test_unmeasured_rows_of_a_failed_run_are_not_called_missed(tmp_path):
    save_run(tmp_path, "vco", "ff", "w030", {}, code=1, tail="vco bench failed: preset\n")
    path = tmp_path / "vco.ff.w030.txt"
    path.write_text(path.read_text().replace("row x, met", "row range_high, not measured"))
    run = margins_table.runs_in(tmp_path)[("vco", "ff", "w030")]
    assert run["missed"] == [] and run["failure"] == "preset" and run["figures"] == {}
