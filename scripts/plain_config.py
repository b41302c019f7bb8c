#!/usr/bin/env python3
# The configuration less its rows at settings of their own

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "peafly.toml"


def plain_text(text):
    """The configuration's text without the [[spec]] entries that hold an at key. signoff sim
    runs such a row at its own settings on top of any --at, so a run of one crossing would
    run those as well."""
    blocks = re.split(r"\n(?=\[\[|# )", text)
    keep = [b for b in blocks if not (b.startswith("[[spec]]") and re.search(r"^at\s*=", b, re.M))]
    if len(keep) == len(blocks):
        raise ValueError("no row at settings of its own found")
    return "\n".join(keep)


def write(path, config=CONFIG):
    """Write the plain configuration to path and check that signoff reads it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(plain_text(Path(config).read_text()))
    if subprocess.call(["signoff", "validate", str(path)], cwd=ROOT, stdout=subprocess.DEVNULL) != 0:
        raise SystemExit(f"{path} does not validate")
    return path


if __name__ == "__main__":
    print(f"# wrote {write(sys.argv[1])}", file=sys.stderr)
