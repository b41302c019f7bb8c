# Phase noise plot by source

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"vco": "oscillator", "pump": "pump", "pfd": "PFD", "div": "divider", "r1": "R1",
          "adder": "adder and buffer", "ref": "reference (assumed)"}


def main(source, target):
    data = json.loads(Path(source).read_text())
    freq = np.array(data["freq"])
    band = (freq >= 1e4) & (freq <= 1e8)
    jitter = data["jitter_ps"]
    print(f"plotting {source}: corner {data['corner']}, total {jitter['total']:.2f} ps")

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.semilogx(freq[band], np.array(data["free_running_dbc"])[band], color="0.6", ls="--",
                lw=1, label="oscillator, free running")
    total = np.zeros(band.sum())
    for name, values in data["sources_dbc"].items():
        values = np.array(values)[band]
        total += 10 ** (values / 10)
        ax.semilogx(freq[band], values, lw=1.2,
                    label=f"{LABELS.get(name, name)}, {jitter[name]:.2f} ps")
    ax.semilogx(freq[band], 10 * np.log10(total), color="k", lw=2,
                label=f"total, {jitter['total']:.2f} ps rms")

    # label the plot as an estimate
    ax.set_title(f"Closed-loop phase noise at the {data['f_out'] / 1e9:.0f} GHz output, "
                 f"{data['corner']} (estimate)", fontsize=10)
    ax.set_xlabel("Offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(1e4, 1e8)
    top = np.ceil(max(np.max(10 * np.log10(total)), np.max(
        np.array(data["free_running_dbc"])[band][-10:])) / 10) * 10 + 10
    ax.set_ylim(top - 90, top)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target} ({Path(target).stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py RUN/phase_noise.json OUT.png")
    main(sys.argv[1], sys.argv[2])
