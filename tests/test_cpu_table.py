# Bench time table

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402


def write_log(root, bench, corner, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_last_value_of_each_bench_and_corner(tmp_path):
    write_log(tmp_path, "vco", "tt", "fmin_ghz = 1.9\ncpu_s = 120\nwall_s = 65\n")
    write_log(tmp_path, "vco", "ss", "cpu_s = 10\ncpu_s = 240\nwall_s = 130\n")
    write_log(tmp_path, "div", "ff", "count_errors = 0\nwall_s = 30\n")
    cpu = cpu_table.bench_times(tmp_path, "cpu_s")
    wall = cpu_table.bench_times(tmp_path, "wall_s")
    assert cpu == {"vco": {"tt": 120.0, "ss": 240.0}, "div": {"ff": None}}
    assert wall == {"vco": {"tt": 65.0, "ss": 130.0}, "div": {"ff": 30.0}}


def test_total_in_minutes(tmp_path, capsys):
    total = cpu_table.print_table("t", {"a": {"tt": 60.0, "ss": 120.0}, "b": {"ff": 30.0}})
    assert abs(total - 3.5) < 1e-9
    assert "none" not in capsys.readouterr().out


def test_missing_figure_shows_as_none(capsys):
    cpu_table.print_table("t", {"a": {"tt": None}})
    assert "none" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    sys.argv = ["cpu_table.py", str(tmp_path / "nothing" / "report.json")]
    assert cpu_table.main() == 1
