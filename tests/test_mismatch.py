# Mismatch tests

import numpy as np
import pytest

from peafly import mismatch as mm

CELL = """* two inverters
.subckt pair vdd vss a y
Np1 m a vdd vdd pmos_lvt l=20n nfin=2   $ input stage
Nn1 m a vss vss nmos_lvt l=20n nfin=2
Np2 y m vdd vdd pmos_lvt l=20n nfin=4
Nn2 y m vss vss nmos_lvt l=20n nfin=4
Cw1 m vss {wire_cap}
.ends pair
"""


def many_devices(count):
    lines = [".subckt big vdd vss a"]
    lines += [f"Nd{i} a a vss vss nmos_lvt l=20n nfin=1" for i in range(count)]
    lines.append(".ends big")
    return "\n".join(lines) + "\n"


def test_same_seed_same_text_and_different_seeds_differ():
    print("checking seeds")
    assert mm.with_mismatch(CELL, 3) == mm.with_mismatch(CELL, 3)
    assert mm.with_mismatch(CELL, 3) != mm.with_mismatch(CELL, 4)


def test_every_device_gets_exactly_one_offset_and_other_lines_stay():
    print("checking device lines")
    text = mm.with_mismatch(CELL, 1)
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 4
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert "Cw1 m vss {wire_cap}" in lines
    assert "delvtrand" not in "".join(line for line in lines if not line.startswith("N"))
    # the comment stays behind the parameters
    first = devices[0]
    assert first.index("delvtrand") < first.index("$ input stage")


def test_sample_sigma_is_ten_millivolts():
    print("checking the spread over 4000 devices")
    values = mm.offsets(mm.with_mismatch(many_devices(4000), 7))
    assert values.size == 4000
    assert abs(values.mean()) < 0.001
    assert 0.0095 < values.std() < 0.0105
    narrow = mm.offsets(mm.with_mismatch(many_devices(4000), 7, sigma=0.005))
    assert 0.0045 < narrow.std() < 0.0055


def test_offsets_follow_the_seed_not_the_line():
    print("checking independent draws")
    values = mm.offsets(mm.with_mismatch(many_devices(200), 11))
    assert np.unique(values).size == 200


@pytest.mark.parametrize("bad", [
    "Nx1 a b c vss nmos_lvt l=20n nfin=1 delvtrand=0.01",
    "Nx1 a b c vss nmos_lvt l=20n nfin=1 DELVTRAND=0.01",
    "Nx1 a b c nmos_lvt l=20n nfin=1",
    "Nx1 a b c vss nmos_lvt l=20n nfin",
    "Nx1 a b",
])
def test_existing_offset_or_garbled_line_fails(bad):
    print(f"checking that {bad!r} is refused")
    with pytest.raises(mm.MismatchError):
        mm.with_mismatch(CELL + bad + "\n", 1)


def test_empty_netlist_fails():
    with pytest.raises(mm.MismatchError):
        mm.with_mismatch("* nothing here\n", 1)
    with pytest.raises(mm.MismatchError):
        mm.with_mismatch(CELL, 1, sigma=0)
