# Measured plant

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator

F_REF = 250e6
T_REF = 1 / F_REF
BANDS = 16
RATIOS = range(8, 17)
FORMAT = "peafly-plant-1"
# Points of other runs this near a band's lock points are left out of its curve, so that
# the slope between lock points comes from the lock run alone.
LOCK_CLEAR = 0.024


class PlantError(ValueError):
    pass


def _array(data, key, where, size=None):
    try:
        value = np.asarray(data[key], dtype=float)
    except KeyError:
        raise PlantError(f"{where}: {key} missing") from None
    except (TypeError, ValueError):
        raise PlantError(f"{where}: {key} is not a list of numbers") from None
    if value.ndim != 1 or value.size == 0 or not np.all(np.isfinite(value)):
        raise PlantError(f"{where}: {key} is not a list of finite numbers")
    if size is not None and value.size != size:
        raise PlantError(f"{where}: {key} holds {value.size} values, expected {size}")
    return value


def _number(data, key, where, low=None, high=None):
    try:
        value = float(data[key])
    except KeyError:
        raise PlantError(f"{where}: {key} missing") from None
    except (TypeError, ValueError):
        raise PlantError(f"{where}: {key} is not a number") from None
    if not np.isfinite(value):
        raise PlantError(f"{where}: {key} is not finite")
    if (low is not None and value < low) or (high is not None and value > high):
        raise PlantError(f"{where}: {key} = {value:.4g} outside {low} to {high}")
    return value


def _falling(curve, where):
    """Control voltages and frequencies of a table, sorted by voltage; the frequency must fall."""
    v = _array(curve, "vctrl", where)
    f = _array(curve, "freq", where, v.size)
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0) or np.any(f <= 0):
        raise PlantError(f"{where}: repeated control voltage or frequency not positive")
    if v.size > 1 and np.any(np.diff(f) >= 0):
        raise PlantError(f"{where}: frequency does not fall with the control voltage")
    return v, f


def _section(data, key):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise PlantError(f"section {key} missing")
    return value


@dataclass
class Plant:
    """Block figures of one corner, as the model bench measures them."""

    corner: dict
    r: float
    c1: float
    c2: float
    vset: float
    window: tuple
    band_vctrl: dict                # band -> control voltages, V
    band_freq: dict                 # band -> frequencies, Hz
    pump_vctrl: np.ndarray
    pump_up: dict                   # code -> UP (sink) current at each pump_vctrl, A
    pump_dn: dict                   # code -> DN (source) current, A
    leakage: float                  # current into vctrl with the pump off, A
    charge_error: np.ndarray        # fb minus ref at the PFD, s
    charge: np.ndarray              # net charge into vctrl at each error, C
    charge_code: int
    charge_vctrl: float
    reset: float                    # PFD reset pulse, s
    guard: float                    # lone pulse that the guard lets through, s
    divider_delay: float            # clocking phase to fb, s
    ctlclk_delay: float             # dv0 to ctlclk, s
    fb_high: float                  # fb high time in VCO cycles
    notes: dict = field(default_factory=dict)
    band_lock: dict = field(default_factory=dict)   # band -> (vctrl, freq) of the lock run
    _curves: dict = field(default_factory=dict, repr=False, compare=False)

    # Load and check

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise PlantError(f"not a plant file of format {FORMAT}")
        corner = _section(data, "corner")
        _number(corner, "vdd", "corner", 0.3, 1.5)
        lpf = _section(data, "filter")
        vco = _section(data, "vco")
        pump = _section(data, "pump")
        pfd = _section(data, "pfd")
        div = _section(data, "divider")

        # read the filter and window
        r = _number(lpf, "r", "filter", 1e2, 1e7)
        c1 = _number(lpf, "c1", "filter", 1e-15, 1e-9)
        c2 = _number(lpf, "c2", "filter", 1e-16, 1e-9)
        low, high = _array(vco, "window", "vco", 2)
        if not low < high:
            raise PlantError("vco: empty control window")
        vset = _number(vco, "vset", "vco", low, high)

        # read the oscillator curves
        bands = vco.get("bands")
        if not isinstance(bands, dict) or sorted(int(b) for b in bands) != list(range(BANDS)):
            raise PlantError("vco: bands must hold every band from 0 to 15")
        band_vctrl, band_freq, band_lock = {}, {}, {}
        for key, curve in bands.items():
            where = f"vco band {key}"
            if not isinstance(curve, dict):
                raise PlantError(f"{where} is not a table")
            band_vctrl[int(key)], band_freq[int(key)] = _falling(curve, where)
            if "lock" in curve:
                if not isinstance(curve["lock"], dict):
                    raise PlantError(f"{where}: lock is not a table")
                v, f = _falling(curve["lock"], f"{where} lock run")
                if v.size < 2 or v[0] < low or v[-1] > high:
                    raise PlantError(f"{where} lock run: fewer than two points or outside the window")
                band_lock[int(key)] = (v, f)
        if not any(v.size >= 3 for v in band_vctrl.values()):
            raise PlantError("vco: no band has a curve of three points or more")
        for band in range(BANDS):
            if not np.any(np.isclose(band_vctrl[band], vset, atol=1e-6)):
                raise PlantError(f"vco band {band}: no point at vset")

        # read the pump
        pv = _array(pump, "vctrl", "pump")
        if np.any(np.diff(pv) <= 0):
            raise PlantError("pump: control voltages do not rise")
        codes = pump.get("codes")
        if not isinstance(codes, dict) or not codes:
            raise PlantError("pump: no codes")
        up, dn = {}, {}
        for key, pair in codes.items():
            code = int(key)
            if not 1 <= code <= 31 or not isinstance(pair, dict):
                raise PlantError(f"pump: bad code {key}")
            up[code] = _array(pair, "up", f"pump code {code}", pv.size)
            dn[code] = _array(pair, "dn", f"pump code {code}", pv.size)
            if np.any(up[code] <= 0) or np.any(dn[code] <= 0):
                raise PlantError(f"pump code {code}: current not positive")
        leakage = _number(pump, "leakage", "pump", -1e-6, 1e-6)
        error = _array(pump, "charge_error", "pump")
        charge = _array(pump, "charge", "pump", error.size)
        if error.size < 3 or np.any(np.diff(error) <= 0):
            raise PlantError("pump: charge needs three or more rising errors")
        charge_code = int(_number(pump, "charge_code", "pump", 1, 31))
        if charge_code not in up:
            raise PlantError(f"pump: charge measured at code {charge_code}, whose currents are missing")

        return cls(
            corner=corner, r=r, c1=c1, c2=c2, vset=vset, window=(float(low), float(high)),
            band_vctrl=band_vctrl, band_freq=band_freq, band_lock=band_lock, pump_vctrl=pv,
            pump_up=up, pump_dn=dn,
            leakage=leakage, charge_error=error, charge=charge, charge_code=charge_code,
            charge_vctrl=_number(pump, "charge_vctrl", "pump", low - 0.2, high + 0.2),
            reset=_number(pfd, "reset", "pfd", 1e-12, 500e-12),
            guard=_number(pfd, "guard", "pfd", 1e-12, 2e-9),
            divider_delay=_number(div, "delay", "divider", 0, 1e-9),
            ctlclk_delay=_number(div, "ctlclk_delay", "divider", 0, 1e-9),
            fb_high=_number(div, "fb_high", "divider", 0.25, 15.75),
            notes=data.get("notes", {}),
        )

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise PlantError(f"plant file {path} missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlantError(f"{path}: {error}") from None
        return cls.from_dict(data)

    def to_dict(self):
        return {
            "format": FORMAT,
            "notes": self.notes,
            "corner": self.corner,
            "filter": {"r": self.r, "c1": self.c1, "c2": self.c2},
            "vco": {
                "vset": self.vset,
                "window": list(self.window),
                "bands": {str(b): self._band_dict(b) for b in range(BANDS)},
            },
            "pump": {
                "vctrl": self.pump_vctrl.tolist(),
                "codes": {str(c): {"up": self.pump_up[c].tolist(), "dn": self.pump_dn[c].tolist()}
                          for c in sorted(self.pump_up)},
                "leakage": self.leakage,
                "charge_error": self.charge_error.tolist(),
                "charge": self.charge.tolist(),
                "charge_code": self.charge_code,
                "charge_vctrl": self.charge_vctrl,
            },
            "pfd": {"reset": self.reset, "guard": self.guard},
            "divider": {"delay": self.divider_delay, "ctlclk_delay": self.ctlclk_delay,
                        "fb_high": self.fb_high},
        }

    def _band_dict(self, band):
        out = {"vctrl": self.band_vctrl[band].tolist(), "freq": self.band_freq[band].tolist()}
        if band in self.band_lock:
            v, f = self.band_lock[band]
            out["lock"] = {"vctrl": v.tolist(), "freq": f.tolist()}
        return out

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    # Oscillator

    def at_vset(self, band):
        v, f = self.band_vctrl[band], self.band_freq[band]
        return float(f[np.argmin(np.abs(v - self.vset))])

    def points(self, band):
        """Points of a band's curve: those of its lock run, and those of the other runs that
        lie more than LOCK_CLEAR from every lock point."""
        v, f = self.band_vctrl[band], self.band_freq[band]
        if band not in self.band_lock:
            return v, f
        lv, lf = self.band_lock[band]
        far = np.array([np.min(np.abs(lv - x)) > LOCK_CLEAR for x in v], dtype=bool)
        v, f = np.concatenate([v[far], lv]), np.concatenate([f[far], lf])
        order = np.argsort(v)
        v, f = v[order], f[order]
        if np.any(np.diff(f) >= 0):
            raise PlantError(f"vco band {band}: the lock run and the other runs do not fall together")
        return v, f

    def measured_bands(self):
        return [b for b in range(BANDS) if self.points(b)[0].size >= 3]

    @property
    def vdd(self):
        return float(self.corner["vdd"])

    def _curve(self, band):
        """Interpolant of a band's curve, and the same tabulated every 0.5 mV from 0 to vdd.
        A band measured at vset alone takes the shape of the nearest band with a curve,
        scaled to its own frequency at vset."""
        if band in self._curves:
            return self._curves[band]
        if not 0 <= band < BANDS:
            raise PlantError(f"band {band} outside 0 to 15")
        shape = band
        v, f = self.points(band)
        if v.size < 3:
            shape = min(self.measured_bands(), key=lambda b: (abs(b - band), b))
            v, f = self.points(shape)
            f = f * self.at_vset(band) / self.at_vset(shape)
        curve = CubicHermiteSpline(v, f, self._slopes(shape, v, f), extrapolate=False)
        ends = (v[0], v[-1], f[0], f[-1], float(curve(v[0], 1)), float(curve(v[-1], 1)))
        grid = np.linspace(0.0, self.vdd, int(round(self.vdd / 0.5e-3)) + 1)
        self._curves[band] = (curve, ends, grid, self._extended(curve, ends, grid))
        return self._curves[band]

    def _slopes(self, band, v, f):
        """Slope of the curve at each of its points: that of the monotone cubic (PCHIP), and
        at a point of the lock run that of the parabola through it and its two nearest lock
        points, from that run alone, so that the slope about lock takes no point of another
        run. It is held within three times each neighbouring chord, where the curve still falls."""
        slopes = PchipInterpolator(v, f).derivative()(v)
        if band not in self.band_lock:
            return slopes
        lock = self.band_lock[band][0]
        ours = np.array([np.min(np.abs(lock - x)) < 1e-9 for x in v], dtype=bool)
        chords = np.diff(f) / np.diff(v)
        for k in np.nonzero(ours)[0]:
            near = [j for j in np.argsort(np.abs(v - v[k]))
                    if ours[j] and abs(v[j] - v[k]) <= LOCK_CLEAR + 1e-9]
            if len(near) < 3:
                continue
            near = sorted(near[:3])
            slope = np.polyfit(v[near] - v[k], f[near], 2)[1]
            bound = 3 * min(abs(c) for c in chords[max(k - 1, 0):k + 1])
            if slope < 0:
                slopes[k] = -min(-slope, bound)
        return slopes

    @staticmethod
    def _extended(curve, ends, v):
        v0, v1, f0, f1, d0, d1 = ends
        f = curve(np.clip(v, v0, v1))
        f = np.where(v < v0, f0 + d0 * (v - v0), f)
        f = np.where(v > v1, f1 + d1 * (v - v1), f)
        return np.maximum(f, 1e6)

    def frequency(self, band, vctrl):
        """f(band, vctrl) in Hz, continued in straight lines beyond the measured points and
        held at the rails, where the header can go no further."""
        _, _, grid, table = self._curve(band)
        f = np.interp(vctrl, grid, table)
        return f if np.ndim(f) else float(f)

    def kvco(self, band, vctrl):
        """Slope of f(band, vctrl) in Hz/V, negative for this oscillator."""
        curve, (v0, v1, _, _, d0, d1), _, _ = self._curve(band)
        if vctrl <= v0:
            return d0
        if vctrl >= v1:
            return d1
        return float(curve(vctrl, 1))

    def lock_voltage(self, band, n):
        """Control voltage inside the window where the band runs at n times the reference."""
        low, high = self.window
        target = n * F_REF
        f_low, f_high = self.frequency(band, low), self.frequency(band, high)
        if not f_high <= target <= f_low:
            raise PlantError(f"band {band} does not reach {target / 1e9:.3f} GHz inside the window")
        a, b = low, high
        for _ in range(60):
            mid = 0.5 * (a + b)
            if self.frequency(band, mid) > target:
                a = mid
            else:
                b = mid
        return 0.5 * (a + b)

    # Pump

    def _code_current(self, table, code, vctrl):
        if code in table:
            return float(np.interp(vctrl, self.pump_vctrl, table[code]))
        legs = [1 << k for k in range(5) if (code >> k) & 1]
        if all(leg in table for leg in legs):
            return sum(float(np.interp(vctrl, self.pump_vctrl, table[leg])) for leg in legs)
        nearest = min(table, key=lambda c: (abs(c - code), c))
        return float(np.interp(vctrl, self.pump_vctrl, table[nearest])) * code / nearest

    def pump_current(self, code, vctrl, side):
        """UP (sink) or DN (source) current of a code at vctrl, positive, in A. Beyond the
        measured levels the current falls in a straight line to zero at the rail it drives
        towards, as the output devices leave saturation."""
        if not 0 <= code <= 31:
            raise PlantError(f"pump code {code} outside 0 to 31")
        if code == 0:
            return 0.0
        if side == "up":
            current = self._code_current(self.pump_up, code, vctrl)
            low = self.pump_vctrl[0]
            return current * min(1.0, max(vctrl, 0.0) / low) if vctrl < low else current
        current = self._code_current(self.pump_dn, code, vctrl)
        high = self.pump_vctrl[-1]
        if vctrl > high:
            return current * max(self.vdd - vctrl, 0.0) / (self.vdd - high)
        return current

    def icp(self, code, vctrl):
        return 0.5 * (self.pump_current(code, vctrl, "up") + self.pump_current(code, vctrl, "dn"))

    def ideal_charge(self, error, up, dn):
        """Net charge into vctrl of level pulses, UP from ref and DN from fb, ending together
        one reset pulse after the later edge."""
        late = max(error, 0.0) + self.reset
        early = max(-error, 0.0) + self.reset
        return dn * early - up * late

    def charge_correction(self, error, code, vctrl):
        """Measured charge less that of level pulses, scaled to this code and vctrl. Outside
        the measured errors it stays at the end value, because it comes from the edges."""
        up0 = self.pump_current(self.charge_code, self.charge_vctrl, "up")
        dn0 = self.pump_current(self.charge_code, self.charge_vctrl, "dn")
        extra = self.charge - np.array([self.ideal_charge(e, up0, dn0) for e in self.charge_error])
        scale = self.icp(code, vctrl) / self.icp(self.charge_code, self.charge_vctrl)
        return float(np.interp(error, self.charge_error, extra)) * scale

    def pulse_gain(self, span=20e-12):
        """Charge slope against phase error near lock over the static current."""
        inside = np.abs(self.charge_error) <= span + 1e-15
        if np.count_nonzero(inside) < 2:
            raise PlantError("fewer than two charge points near lock")
        slope = np.polyfit(self.charge_error[inside], self.charge[inside], 1)[0]
        return float(-slope / self.icp(self.charge_code, self.charge_vctrl))

    def static_offset(self):
        """Phase error at which the net charge crosses zero, s (positive: fb settles late)."""
        q, e = self.charge, self.charge_error
        if not q[0] > 0 > q[-1]:
            raise PlantError("net charge does not change sign across the measured errors")
        k = int(np.nonzero(np.diff(np.sign(q)))[0][0])
        return float(e[k] - q[k] * (e[k + 1] - e[k]) / (q[k + 1] - q[k]))
