# Closed loop at tt

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from peafly import measure, spice     # noqa: E402

RUN = ROOT / "build" / "signoff" / "peafly.sim.loop" / "spec" / "loop" / "tt"
PLOT = ROOT / "doc" / "plots" / "lock_transient_tt.png"


def edges_and_errors(wave, vdd, skip=0):
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")[skip:]
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    return ref, measure.phase_errors(ref, fb)


def plot(settle, transistors, response, vdd, path):
    fig, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col")
    for column, (wave, title, skip) in enumerate(
            [(settle, "settling run (behavioural VCO and divider)", 0),
             (transistors, "transistor run from lock, 55 ps reference step", 1)]):
        ref, err = edges_and_errors(wave, vdd, skip)
        axes[0, column].plot(ref * 1e9, err * 1e12, "o-", ms=3, label="circuit")
        if column == 1:
            # the model's response, placed on the transistors' mean before the step
            before = err[ref < response[0, 0] - 1e-12].mean()
            axes[0, column].plot(response[:, 0] * 1e9, (response[:, 2] + before) * 1e12, "s--",
                                 ms=3, label="model")
            axes[0, column].legend(fontsize=8)
        axes[0, column].axhspan(-20, 20, color="tab:green", alpha=0.15)
        axes[0, column].set_ylabel("phase error at PFD (ps)")
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].plot(wave["time"] * 1e9, wave["vctrl"] * 1e3, lw=0.6)
        axes[1, column].set_ylabel("vctrl (mV)")
        axes[1, column].set_xlabel("time (ns)")
    fig.suptitle("peafly lock transient, schematic at tt (loop bench)", fontsize=10)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    print(f"wrote {path}")


def main():
    # plot an existing run folder when one is given, else run the loop bench first
    if len(sys.argv) > 1:
        run = Path(sys.argv[1])
    else:
        run = RUN
        # signoff sim exits non-zero while any row of the bench is open, so judge the run by
        # the bench's own log, which holds its figures only when every run and measure passed
        code = subprocess.call(["signoff", "sim", "signoff/peafly.toml", "loop", "--corner", "tt"],
                               cwd=ROOT)
        print(f"signoff sim exited with {code}")
    log = run / "command.log"
    figures = log.read_text().splitlines() if log.is_file() else []
    if not any(line.startswith("locked_cycles = ") for line in figures):
        print(f"no finished loop run in {run}", file=sys.stderr)
        return 1
    vdd = 0.7
    settle = spice.read_wrdata(run / "settle" / "settle.txt", ["ref", "fb", "vctrl"])
    transistors = spice.read_wrdata(run / "transistors" / "loop.txt", ["ref", "fb", "vctrl", "ph0", "mid"])
    response = np.loadtxt(run / "agreement.csv", delimiter=",", skiprows=1, ndmin=2)
    plot(settle, transistors, response, vdd, PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
