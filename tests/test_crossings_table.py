# Crossings record

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

RUN = """cp ff temp=125.0 vdd=0.665: icp_ua_code1=3.7374, mismatch_pct=2.2873, cpu_s=42.045
row pump_mismatch, met on the schematic: 2.28726 % (at most 5) at ff temp=125.0 vdd=0.665
Not a sign-off.
exit 0
"""


def test_figures_rows_and_exit(tmp_path):
    path = tmp_path / "cp.ff_hot_low.txt"
    path.write_text(RUN)
    run = crossings_table.read_run(path)
    assert run["figures"] == {"icp_ua_code1": "3.7374", "mismatch_pct": "2.2873", "cpu_s": "42.045"}
    assert run["rows"]["pump_mismatch"].startswith("met")
    assert run["exit"] == 0


def test_failed_run_keeps_its_code(tmp_path):
    (tmp_path / "vco.ss_cold.txt").write_text("vco bench failed: no oscillation\nexit 1\n")
    runs = crossings_table.runs_in(tmp_path)
    assert runs["vco"]["ss_cold"] == {"figures": {}, "rows": {}, "exit": 1}
    assert "| exit code | 1 |" in crossings_table.markdown(runs)


def test_missing_exit_line_fails(tmp_path):
    path = tmp_path / "cp.ss_cold.txt"
    path.write_text(RUN.replace("exit 0\n", ""))
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.read_run(path)


def test_unknown_case_and_empty_folder_fail(tmp_path):
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.runs_in(tmp_path)
    (tmp_path / "cp.warm.txt").write_text(RUN)
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.runs_in(tmp_path)
