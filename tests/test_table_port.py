# Pump table read port in Icarus

import re
import shutil
import subprocess
from pathlib import Path

from peafly import logic_bench

ROOT = Path(__file__).resolve().parents[1]


def test_read_port_shared_by_bus_and_lookup(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    header = (ROOT / "rtl" / "pump_table.svh").read_text()
    (tmp_path / "pump_table_flat.svh").write_text(logic_bench.flat_table(header))

    # build and run the directed test
    binary = tmp_path / "table_port.vvp"
    subprocess.run(["iverilog", "-g2012", "-DPEAFLY_FLAT_TABLE", f"-I{tmp_path}", "-s", "table_port_tb",
                    "-o", str(binary), str(ROOT / "rtl" / "apb_regs.sv"),
                    str(ROOT / "tests" / "logic" / "table_port_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(run.stdout)

    found = re.findall(r"^table_port checks = (\d+) failures = (\d+)$", run.stdout, re.M)
    assert found == [("9", "0")]
