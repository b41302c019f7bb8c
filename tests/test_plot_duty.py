import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_duty  # noqa: E402


def write_log(path, figures, extra=""):
    lines = ["# seed1: VCO 4.0 GHz", "error_pct = 1.0"]
    for (dmode, parity, kind), value in figures.items():
        lines.append(f"dmode{dmode}_{parity}_{kind}_pct = {value}")
    path.write_text("\n".join(lines) + "\n" + extra)


def full(mean=0.1, sigma=0.2):
    return {(d, p, k): (mean if k == "mean" else sigma) for d in range(8) for p in ("even", "odd")
            for k in ("mean", "sigma")}


def test_worst_takes_the_larger_parity_in_both_orders(tmp_path):
    figures = full()
    figures[(3, "even", "mean")], figures[(3, "even", "sigma")] = -0.5, 0.3
    figures[(3, "odd", "mean")], figures[(3, "odd", "sigma")] = 0.2, 0.1
    figures[(5, "even", "mean")], figures[(5, "even", "sigma")] = 0.2, 0.1
    figures[(5, "odd", "mean")], figures[(5, "odd", "sigma")] = -0.5, 0.3
    log = tmp_path / "command.log"
    write_log(log, figures)
    worst = plot_duty.worst_by_dmode(plot_duty.read_log(log))
    assert worst[3] == pytest.approx((1.4, -0.5, 0.3))
    assert worst[5] == pytest.approx((1.4, -0.5, 0.3))
    assert worst[0] == pytest.approx((0.7, 0.1, 0.2))


def test_failed_run_has_no_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# seed1: a period is missing\nTraceback (most recent call last):\n")
    assert plot_duty.read_log(log) is None


def test_garbled_or_partial_log_fails(tmp_path):
    log = tmp_path / "command.log"
    write_log(log, full(), extra="dmode2_even_mean_pct = nan%\n")
    with pytest.raises(ValueError):
        plot_duty.read_log(log)
    figures = full()
    del figures[(7, "odd", "sigma")]
    write_log(log, figures)
    with pytest.raises(ValueError):
        plot_duty.read_log(log)


def test_missing_corner_fails(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "duty" / corner
        folder.mkdir(parents=True)
        write_log(folder / "command.log", full())
    with pytest.raises(FileNotFoundError):
        plot_duty.main(tmp_path, tmp_path / "duty.png")
