# Bench time table

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]


def bench_times(spec_folder, name):
    """The last value of figure name (cpu_s or wall_s) in every bench's command log, by bench and corner."""
    table = {}
    for log in sorted(Path(spec_folder).glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
        table.setdefault(bench, {})[corner] = float(found[-1]) if found else None
    return table


def print_table(title, table):
    print(title)
    print(f"{'bench':<12}" + "".join(f"{c:>8}" for c in CORNERS) + f"{'total':>8}")
    grand = 0.0
    for bench, row in sorted(table.items()):
        cells, total = [], 0.0
        for c in CORNERS:
            if c not in row:
                cells.append("-")
            elif row[c] is None:
                cells.append("none")
            else:
                cells.append(f"{row[c] / 60:.1f}")
                total += row[c] / 60
        grand += total
        print(f"{bench:<12}" + "".join(f"{x:>8}" for x in cells) + f"{total:>8.1f}")
    print(f"{'all':<12}" + " " * 8 * len(CORNERS) + f"{grand:>8.1f}")
    return grand


def main():
    report = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/peafly/report.json")
    spec = report.parent / "spec"
    if not spec.is_dir():
        print(f"no bench logs under {spec}: bench times not available")
        return 1
    print_table("== CPU minutes of each bench at each corner (cpu_s in each command log)",
                bench_times(spec, "cpu_s"))
    print_table("== wall minutes of each bench at each corner (wall_s in each command log)",
                bench_times(spec, "wall_s"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
