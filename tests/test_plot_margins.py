# Wire-load margins plot

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_margins  # noqa: E402
from test_margins_table import save_run  # noqa: E402


def test_plot_is_small_and_drawn(tmp_path):
    print("# one bench at both loads, the rest not run")
    save_run(tmp_path, "cp", "tt", "w015", {"mismatch_pct": 1.0, "cpu_s": 1, "wall_s": 1})
    save_run(tmp_path, "cp", "tt", "w030", {"mismatch_pct": 1.5, "cpu_s": 1, "wall_s": 1})
    target = tmp_path / "margins.png"
    assert plot_margins.main(["plot_margins.py", str(tmp_path), str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert target.stat().st_size < 150_000


def test_only_rows_with_limits_from_circuits():
    rows = [{"name": "a", "figure": "cp.mismatch_pct", "max": 5},
            {"name": "b", "figure": "logic.cases", "min": 6}]
    labels = [item["label"] for item in plot_margins.limited_items(rows)]
    assert labels[0] == "a" and "b" not in labels and "Guard time" in labels and "Static phase offset" not in labels


def test_missing_folder_fails(tmp_path):
    assert plot_margins.main(["plot_margins.py", str(tmp_path / "nowhere"), str(tmp_path / "m.png")]) == 1
    assert not (tmp_path / "m.png").exists()
