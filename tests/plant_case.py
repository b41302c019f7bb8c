# Made-up plant for the model tests

import numpy as np

KVCO = -2.5e9
VSET = 0.35
UNIT = 2.5e-6
RESET = 40e-12


def band_at_vset(band):
    return 1.9e9 * 1.06 ** band


def plant_dict(kvco=KVCO, unit=UNIT, leakage=0.0, offset_charge=0.0, curves=range(16)):
    """Straight tuning lines of slope kvco, pump legs of exactly code x unit at every
    vctrl, and level pulses whose charge is exact apart from offset_charge."""
    vctrl = [0.15, 0.25, VSET, 0.45, 0.55]
    bands = {}
    for band in range(16):
        points = vctrl if band in curves else [VSET]
        bands[str(band)] = {"vctrl": points,
                            "freq": [band_at_vset(band) + kvco * (v - VSET) for v in points]}
    errors = [-100e-12, -40e-12, -20e-12, 0.0, 20e-12, 40e-12, 100e-12]
    icp = 8 * unit
    charge = [-icp * e + offset_charge for e in errors]
    pump_v = [0.15, 0.35, 0.55]
    return {
        "format": "peafly-plant-1",
        "notes": {"about": "made-up plant for tests"},
        "corner": {"name": "tt", "vdd": 0.7},
        "filter": {"r": 17.5e3, "c1": 5e-12, "c2": 0.17e-12},
        "vco": {"vset": VSET, "window": [0.15, 0.55], "bands": bands},
        "pump": {"vctrl": pump_v,
                 "codes": {"8": {"up": [icp] * 3, "dn": [icp] * 3},
                           "16": {"up": [2 * icp] * 3, "dn": [2 * icp] * 3}},
                 "leakage": leakage, "charge_error": errors, "charge": charge,
                 "charge_code": 8, "charge_vctrl": VSET},
        "pfd": {"reset": RESET, "guard": 150e-12},
        "divider": {"delay": 30e-12, "ctlclk_delay": 20e-12, "fb_high": 4.0},
    }


def lock_voltage(band, n):
    return VSET + (n * 250e6 - band_at_vset(band)) / KVCO


def nearest(values, target):
    return int(np.argmin(np.abs(np.asarray(values) - target)))
