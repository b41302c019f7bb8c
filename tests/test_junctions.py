# Junction geometry on every device

import re
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1] / "ip"
JUNCTION = ("asej", "adej", "psej", "pdej")


def device_lines(text):
    for number, line in enumerate(text.splitlines(), start=1):
        if line[:1] in ("N", "n"):
            yield number, line.partition("$")[0]


def missing_junctions(text):
    """Device lines that lack a junction setting or whose setting does not follow their fins."""
    faults = []
    for number, body in device_lines(text):
        settings = dict(item.split("=", 1) for item in body.split()[6:] if "=" in item)
        fins = settings.get("nfin")
        for key in JUNCTION:
            value = settings.get(key)
            function = "aj" if key.startswith("a") else "pj"
            if value != f"{{{function}({fins})}}":
                faults.append((number, key))
    return faults


@pytest.mark.parametrize("path", sorted(IP.glob("*.spice")), ids=lambda p: p.name)
def test_every_device_has_junctions(path):
    text = path.read_text()
    assert missing_junctions(text) == []
    if any(True for _ in device_lines(text)):
        assert re.search(r"^\.param fin_pitch=27n gate_pitch=54n$", text, re.M)


def test_a_bare_device_is_found():
    bare = "Nx d g s b nmos_lvt l=20n nfin=2\n"
    assert missing_junctions(bare) == [(1, k) for k in JUNCTION]


def test_fins_must_match():
    wrong = "Nx d g s b nmos_lvt l=20n nfin=2 asej={aj(4)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}\n"
    assert missing_junctions(wrong) == [(1, "asej")]
