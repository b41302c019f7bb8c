# Sampler bench deck

import re

import pytest

from benches import sampler

CFG = {"vdd": 0.665}


def deck(offset=0.0):
    vdd = CFG["vdd"]
    return sampler.deck_body(CFG, sampler.step_points(sampler.CLOCK_START, vdd),
                             sampler.step_points(sampler.CLOCK_START + offset, vdd))


def test_the_data_edge_keeps_the_smallest_offset():
    print("checking that an offset of 1e-22 s reaches the deck")
    shifted = re.search(r"^Vd .*$", deck(1e-22), re.M).group(0)
    plain = re.search(r"^Vd .*$", deck(), re.M).group(0)
    assert shifted != plain
    times = [float(x) for x in shifted.split("(")[1].rstrip(")").split()[::2]]
    assert times[1] - sampler.CLOCK_START == pytest.approx(1e-22, rel=1e-3)


def test_the_sampler_takes_its_ports_in_order():
    print("checking the sampler instance")
    assert re.search(rf"^Xs vdd 0 d ck ckb q {sampler.SAMPLER}$", deck(), re.M)


def test_every_net_has_a_wire_load():
    print("checking wire loads on every net")
    text = deck()
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("N"):
            nets.update(fields[1:5])
        elif line.startswith("R"):
            nets.add(fields[2])
        elif line.startswith("X"):
            nets.update(fields[1:-1])
    loaded = set(re.findall(r"^Cw\S* (\S+) 0 \{wire_cap\}$", text, re.M))
    assert nets - {"vdd", "0"} == loaded


def test_the_clock_reaches_the_sampler_through_two_inverters():
    print("checking the clock path")
    text = deck()
    assert re.search(r"^Nckbp ckb ck_in vdd vdd pmos_lvt", text, re.M)
    assert re.search(r"^Nckn ck ckb 0 0 nmos_lvt", text, re.M)
