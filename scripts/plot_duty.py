# Duty error by Dmode

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_PCT = 1.5
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^dmode(\d)_(even|odd)_(mean|sigma)_pct\s*=\s*(\S+)\s*$")


def read_log(path):
    """Mean and sigma of every Dmode and parity from a duty bench log, or None if the run
    printed none (a failed run). A figure line that does not parse is an error."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if not line.startswith("dmode"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{path}: cannot read '{line}'")
        dmode, parity, kind, value = match.groups()
        figures[(int(dmode), parity, kind)] = float(value)
    if not figures:
        return None
    missing = [(d, p, k) for d in range(8) for p in ("even", "odd") for k in ("mean", "sigma")
               if (d, p, k) not in figures]
    if missing:
        raise ValueError(f"{path}: no figure for {missing[0]}")
    return figures


def worst_by_dmode(figures):
    """Largest |mean| + 3 sigma of the two parities, with its signed mean, for each Dmode."""
    worst = []
    for dmode in range(8):
        candidates = [(abs(figures[(dmode, p, "mean")]) + 3 * figures[(dmode, p, "sigma")],
                       figures[(dmode, p, "mean")], figures[(dmode, p, "sigma")]) for p in ("even", "odd")]
        worst.append(max(candidates))
    return worst


def main(spec_dir, target):
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    offsets = {"tt": -0.2, "ss": 0.0, "ff": 0.2}
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for corner in CORNERS:
        log = Path(spec_dir) / "duty" / corner / "command.log"
        if not log.exists():
            raise FileNotFoundError(f"{log}: no duty run at {corner}")
        figures = read_log(log)
        if figures is None:
            print(f"{corner}: the duty run printed no figures, drawn as failed")
            ax.plot([], [], " ", label=f"{corner}: bench failed")
            continue
        worst = worst_by_dmode(figures)
        x = [d + offsets[corner] for d in range(8)]
        ax.errorbar(x, [w[1] for w in worst], yerr=[3 * w[2] for w in worst], fmt="o", ms=4,
                    capsize=3, color=colours[corner], label=f"{corner}: mean ± 3σ of the worse parity")
        print(f"{corner}: worst |mean| + 3 sigma {max(w[0] for w in worst):.2f} %")
    for level in (LIMIT_PCT, -LIMIT_PCT):
        ax.axhline(level, color="0.3", ls="--", lw=1)
    ax.set_xlabel("Dmode at FREQ 16, 4 GHz VCO")
    ax.set_ylabel("duty error (% of the period)")
    ax.set_xticks(range(8))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_duty.py SIGNOFF_SPEC_DIR OUT.png")
    main(sys.argv[1], sys.argv[2])
