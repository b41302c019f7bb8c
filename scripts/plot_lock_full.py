# Whole-transistor lock plot

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from peafly import measure        # noqa: E402

RUN = ROOT / "build" / "lock_full"
PLOT = ROOT / "doc" / "plots" / "lock_full_tt.png"


def main():
    result = json.loads((RUN / "result.json").read_text())
    wave = dict(np.load(RUN / "lock_full.npz"))
    vdd = 0.7
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")[1:]
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb)
    fig, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(ref * 1e9, errors * 1e12, "o-", ms=3)
    axes[0].axhspan(-20, 20, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("phase error at PFD (ps)")
    axes[1].plot(wave["time"] * 1e9, wave["vctrl"] * 1e3, lw=0.6)
    axes[1].set_ylabel("vctrl (mV)")
    axes[1].set_xlabel("time (ns)")
    fig.suptitle(f"Whole-transistor loop from preset, schematic at tt, N = {result['ratio']} "
                 f"(make lock-full)", fontsize=10)
    fig.tight_layout()
    fig.savefig(PLOT, dpi=80)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
