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


NESTED = """* a cell used twice inside a block
.subckt inv2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends inv2

.subckt chain vdd vss in out
Xfirst vdd vss in mid inv2
Xsecond vdd vss mid out inv2
Cw mid vss {wire_cap}
.ends chain
"""


def test_two_instances_draw_their_own_offsets():
    print("checking that each instance of a sub-circuit gets its own offsets")
    text = mm.with_mismatch(NESTED, 5)
    body = text[text.index(".subckt chain"):]
    devices = [line for line in body.splitlines() if line.startswith("N")]
    assert len(devices) == 4
    names = [line.split()[0] for line in devices]
    assert names == ["Np_first", "Nn_first", "Np_second", "Nn_second"]
    values = mm.offsets("\n".join(devices))
    assert np.unique(values).size == 4
    assert "Xfirst" not in body and "Xsecond" not in body

    # the nets follow the instance ports, and internal nets get the instance path
    assert devices[0].split()[1:5] == ["mid", "in", "vdd", "vdd"]
    assert devices[2].split()[1:5] == ["out", "mid", "vdd", "vdd"]
    assert mm.with_mismatch(NESTED, 5) == text


def test_internal_nets_of_an_instance_are_kept_apart():
    print("checking internal nets of nested instances")
    cell = """.subckt buf vdd vss a y
Np1 m a vdd vdd pmos_lvt l=20n nfin=1
Nn1 m a vss vss nmos_lvt l=20n nfin=1
Np2 y m vdd vdd pmos_lvt l=20n nfin=2
Nn2 y m vss vss nmos_lvt l=20n nfin=2
Cw m vss {wire_cap}
.ends
.subckt top vdd vss a y
Xone vdd vss a b buf
Xtwo vdd vss b y buf
.ends
"""
    flat = mm.flatten(cell)
    top = flat[flat.index(".subckt top"):]
    assert "Cw_one one.m vss {wire_cap}" in top
    assert "Np2_two y two.m vdd vdd" in top


@pytest.mark.parametrize("bad", [
    ".subckt top vdd a\nXone vdd a missing_pins inv2\n.ends\n",
    ".subckt top vdd a\nXone vdd a a a inv2 w=2\n.ends\n",
    ".subckt loop vdd a\nXone vdd a loop\n.ends\n",
    ".subckt open vdd a\nNp a a vdd vdd pmos_lvt l=20n nfin=1\n",
])
def test_bad_hierarchy_fails(bad):
    print(f"checking that a bad hierarchy is refused: {bad.splitlines()[1]!r}")
    with pytest.raises(mm.MismatchError):
        mm.with_mismatch(NESTED + bad, 1)
