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


LOG = "# pump currents\nicp_ua_code1 = 3.7374\nmismatch_pct = 9.9\nmismatch_pct = 2.2873\ncpu_s = 42.045\n"


def write_log(folder, text):
    log = folder / "spec" / "cp" / "ff_temp_125.0_vdd_0.665" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_figures_rows_and_exit(tmp_path):
    path = tmp_path / "cp.ff_hot_low.txt"
    path.write_text(RUN)
    write_log(tmp_path / "cp.ff_hot_low", LOG)
    run = crossings_table.read_run(path, "ff_hot_low")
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
        crossings_table.read_run(path, "ss_cold")


def test_unknown_case_and_empty_folder_fail(tmp_path):
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.runs_in(tmp_path)
    (tmp_path / "cp.warm.txt").write_text(RUN)
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.runs_in(tmp_path)


def test_only_the_crossings_own_run_and_rows_count(tmp_path):
    print("a model run at ff 125 C 0.665 V that also ran a row at R and C 1.2 on top of it")
    path = tmp_path / "model.ff_hot_low.txt"
    path.write_text("row bw, met on the schematic: 9 MHz (at least 7) at ff temp=125 vdd=0.665\n"
                    "row bw, missed on the schematic: 6 MHz (at least 7) at ff cap_scale=1.2 "
                    "res_scale=1.2 temp=125 vdd=0.665\nexit 0\n")
    for name, value in (("ff_temp_125_vdd_0.665", "9"),
                        ("ff_cap_scale_1.2_res_scale_1.2_temp_125_vdd_0.665", "6")):
        log = tmp_path / "model.ff_hot_low" / "spec" / "model" / name / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"bw_min_mhz = {value}\n")
    run = crossings_table.read_run(path, "ff_hot_low")
    assert run["figures"] == {"bw_min_mhz": "9"}
    assert run["rows"]["bw"].startswith("met")
    # the other way round: the combined run is not a crossing of its own
    assert not crossings_table.same_settings([("temp", "125"), ("vdd", "0.665"), ("res_scale", "1.2"),
                                              ("cap_scale", "1.2")], "ff_hot_low")
    assert not crossings_table.same_settings([("temp", "125")], "ff_hot_low")


def test_runs_none_of_them_at_the_crossing_fail(tmp_path):
    print("a run whose only folder is at other settings than its crossing")
    path = tmp_path / "cp.ss_cold.txt"
    path.write_text(RUN)
    write_log(tmp_path / "cp.ss_cold", LOG)
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.read_run(path, "ss_cold")
