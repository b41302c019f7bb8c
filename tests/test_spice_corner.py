import pytest

from peafly import spice

SETTINGS = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run",
            "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
            "SIGNOFF_TEMP": "125", "SIGNOFF_RES_SCALE": "1.2", "SIGNOFF_CAP_SCALE": "1.2",
            "SIGNOFF_WIRE_CAP": "3e-16"}


def test_corner_reads_every_setting(monkeypatch):
    print("checking the corner settings from the sign-off environment")
    for name, value in SETTINGS.items():
        monkeypatch.setenv(name, value)
    cfg = spice.corner()
    assert (cfg["name"], cfg["vdd"], cfg["temp"]) == ("ss", 0.665, 125.0)
    assert (cfg["res_scale"], cfg["cap_scale"], cfg["wire_cap"]) == (1.2, 1.2, 3e-16)


@pytest.mark.parametrize("name", ["SIGNOFF_WIRE_CAP", "SIGNOFF_RES_SCALE", "SIGNOFF_CORNER"])
def test_corner_without_a_setting_fails(monkeypatch, name):
    for key, value in SETTINGS.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    with pytest.raises(spice.SimulationError, match=name):
        spice.corner()
