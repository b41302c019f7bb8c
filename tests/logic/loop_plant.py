# Event-driven loop around the controller

import json
import math
from pathlib import Path

T_REF = 4e-9
ICP_UNIT = 2.5e-6
R1 = 17.5e3
C1 = 5.0e-12
C2 = 0.17e-12
PRESET_TAU = 20e-9
V_LOW = 0.0
V_HIGH = 0.7


class Curves:
    """VCO frequency against band and vctrl, from a plant file with optional case changes."""

    def __init__(self, plant, case=None):
        self.vctrl = [float(v) for v in plant["vctrl_v"]]
        self.freq = [[float(f) for f in band] for band in plant["freq_hz"]]
        if len(self.freq) != 16 or any(len(band) != len(self.vctrl) for band in self.freq):
            raise ValueError("plant needs 16 bands, each with one frequency a vctrl point")
        if any(b <= a for a, b in zip(self.vctrl, self.vctrl[1:])):
            raise ValueError("plant vctrl points must rise")
        self.vset = float(plant["vset_v"])
        self.guard = float(plant.get("guard_s", 150e-12))
        case = case or {}
        self.scale = float(case.get("scale", 1.0))
        self.ceiling = float(case.get("ceiling_hz", math.inf))

    def __call__(self, band, v):
        points = self.vctrl
        row = self.freq[band]
        if v <= points[0]:
            f = row[0]
        elif v >= points[-1]:
            f = row[-1]
        else:
            k = 1
            while points[k] < v:
                k += 1
            w = (v - points[k - 1]) / (points[k] - points[k - 1])
            f = row[k - 1] + w * (row[k] - row[k - 1])
        return min(f * self.scale, self.ceiling)


def load_curves(plant_path, case=None):
    plant = json.loads(Path(plant_path).read_text())
    return Curves(plant, case)


class Loop:
    """PFD, pump, filter, VCO, divider and the divide-by-32 ctlclk, stepped edge by edge."""

    def __init__(self, curves, start_phase=0.37):
        self.curves = curves
        self.t = 0.0
        self.v = curves.vset
        self.vc1 = curves.vset
        self.phase = start_phase
        self.controls = dict(enable=0, band=0, n=16, icp=0, preset=1, pump_en=0, guard=0, restart=1)

        # reference source and its gaps
        self.ref_level = 0
        self.ref_next = T_REF / 2
        self.gaps = []

        # PFD state
        self.up = False
        self.dn = False
        self.up_since = 0.0
        self.dn_since = 0.0
        self.forced = False

        # divider
        self.held = True
        self.fb_level = 0
        self.fb_rise = math.inf
        self.fb_fall = math.inf
        self.ctl_level = 0
        self.ctl_next = 16.0 * math.ceil(start_phase / 16.0 + 1e-9)

        # records
        self.ref_edges = []
        self.fb_edges = []
        self.pump_charge = 0.0

    # controls and reference

    def set_controls(self, controls):
        self.controls.update(controls)

    def stop_reference(self, start, length):
        """Leave out every reference edge in [start, start + length)."""
        self.gaps.append((start, start + length))

    def _in_gap(self, t):
        return any(a <= t < b for a, b in self.gaps)

    # analog state

    def _current(self):
        c = self.controls
        if not (c["pump_en"] and c["enable"]) or self.forced:
            return 0.0
        i = c["icp"] * ICP_UNIT
        return (i if self.dn else 0.0) - (i if self.up else 0.0)

    def _frequency(self, v):
        return self.curves(self.controls["band"], v)

    def _filter(self, v, vc1, current, dt):
        if self.controls["preset"]:
            a = math.exp(-dt / PRESET_TAU)
            vset = self.curves.vset
            return vset + (v - vset) * a, vset + (vc1 - vset) * a
        total = C1 + C2
        tau = R1 * C1 * C2 / total
        d_inf = current * R1 * C1 / total
        d = d_inf + (v - vc1 - d_inf) * math.exp(-dt / tau)
        q = C2 * v + C1 * vc1 + current * dt
        v_new = (q + C1 * d) / total
        v_new = min(max(v_new, V_LOW), V_HIGH)
        return v_new, v_new - d

    def _phase_after(self, dt):
        """VCO phase gained over dt under the present current, by Simpson's rule."""
        current = self._current()
        v_mid, _ = self._filter(self.v, self.vc1, current, dt / 2)
        v_end, _ = self._filter(self.v, self.vc1, current, dt)
        f0 = self._frequency(self.v)
        return dt * (f0 + 4 * self._frequency(v_mid) + self._frequency(v_end)) / 6

    def _time_to_phase(self, target):
        gap = target - self.phase
        f = self._frequency(self.v)
        dt = gap / f
        for _ in range(3):
            error = gap - self._phase_after(dt)
            v_end, _ = self._filter(self.v, self.vc1, self._current(), dt)
            dt += error / self._frequency(v_end)
        return max(dt, 0.0)

    def _advance(self, t):
        dt = t - self.t
        if dt <= 0:
            return
        self.phase += self._phase_after(dt)
        current = self._current()
        self.pump_charge += current * dt
        self.v, self.vc1 = self._filter(self.v, self.vc1, current, dt)
        self.t = t

    # events

    def _guard_time(self):
        if not self.controls["guard"] or self.forced or self.up == self.dn:
            return math.inf
        since = self.up_since if self.up else self.dn_since
        return since + self.curves.guard

    def next_edge(self):
        """Advance to the next pin edge and return (time, pin, level)."""
        while True:
            targets = [(self.ctl_next, "ctlclk"), (self.fb_rise, "fb_rise"), (self.fb_fall, "fb_fall")]
            phase_target, which = min(targets)
            t_phase = self.t + self._time_to_phase(phase_target)
            t_guard = self._guard_time()
            t_ref = self.ref_next
            t = min(t_phase, t_guard, t_ref)
            if t == t_guard:
                self._advance(t)
                self.forced = True
                continue
            if t == t_ref:
                self._advance(t)
                self.ref_next += T_REF / 2
                if self._in_gap(t):
                    continue
                self.ref_level ^= 1
                if self.ref_level:
                    self._ref_rise(t)
                return t, "ref_clk", self.ref_level
            self._advance(t)
            self.phase = phase_target
            if which == "ctlclk":
                self.ctl_next += 16.0
                self.ctl_level ^= 1
                return t, "ctlclk", self.ctl_level
            if which == "fb_rise":
                self.fb_rise += self.controls["n"]
                self.fb_level = 1
                self._fb_rise(t)
                return t, "fb", 1
            self.fb_fall = self.fb_fall + self.controls["n"] if not self.held else math.inf
            self.fb_level = 0
            return t, "fb", 0

    def _ref_rise(self, t):
        self.ref_edges.append(t)

        # divider restart, sampled on the reference edge
        if self.controls["restart"]:
            self.held = True
            self.fb_rise = math.inf
            if not self.fb_level:
                self.fb_fall = math.inf
        elif self.held:
            # count from the first phase to rise after the sampling edge
            start = math.ceil(self.phase * 8 + 1e-9) / 8
            n = self.controls["n"]
            self.fb_rise = start + n
            self.fb_fall = start + n + n / 2
            self.held = False

        # PFD
        if self.dn:
            self._reset_pfd()
        else:
            if not self.up:
                self.up_since = t
            self.up = True

    def _fb_rise(self, t):
        self.fb_edges.append(t)
        if self.up:
            self._reset_pfd()
        else:
            if not self.dn:
                self.dn_since = t
            self.dn = True

    def _reset_pfd(self):
        self.up = self.dn = False
        self.forced = False

    # measures

    def frequency(self):
        return self._frequency(self.v)
