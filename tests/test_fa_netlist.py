# Adder netlist against its generator

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_generators_output():
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "fa_netlist.py")],
                         capture_output=True, text=True, check=True).stdout
    assert out == (ROOT / "ip" / "fa.spice").read_text()
