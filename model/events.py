# Event-driven loop

import heapq
import math

import numpy as np

from model.plant import F_REF, T_REF, Plant, PlantError

MAX_STEP = 1e-9
NOISE_CHUNK = 0.5e-9
CTL_RATIO = 32

# Gauss-Legendre nodes and weights on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(4)
NODES = 0.5 * (_NODES + 1)
WEIGHTS = 0.5 * _WEIGHTS


def filter_update(v2, v1, current, h, r, c1, c2):
    """vctrl (on C2) and the C1 voltage after h seconds of a constant current into vctrl.

    The total charge ramps, and the difference across R relaxes to I R C1/(C1 + C2) with
    tau = R C1 C2/(C1 + C2). h may be an array."""
    ct = c1 + c2
    tau = r * c1 * c2 / ct
    h = np.asarray(h, dtype=float)
    mean = (c1 * v1 + c2 * v2) / ct + current * h / ct
    u_end = current * r * c1 / ct
    u = u_end + (v2 - v1 - u_end) * np.exp(-h / tau)
    return mean + c1 / ct * u, mean - c2 / ct * u


class EventLoop:
    """PFD, pump, filter, oscillator and divider of one corner, advanced edge by edge.

    Times are in seconds and the oscillator phase is in cycles of ph0. The controller's
    outputs are set with control() at the present time, and advance() runs to a time with
    the reference's rising edges, returning the fb and ctlclk edges on the way."""

    def __init__(self, plant, band, n, icp_code, vctrl=None, vc1=None, phase=0.0, time=0.0,
                 preset=False, pump_en=True, guard=False, restart=False, divider_origin=0.0,
                 phase_noise=None, charge_noise=None):
        if not isinstance(plant, Plant):
            raise PlantError("EventLoop needs a Plant")
        self.plant = plant
        self.time = float(time)
        self.phase = float(phase)
        self.v2 = plant.vset if vctrl is None else float(vctrl)
        self.v1 = self.v2 if vc1 is None else float(vc1)
        self.phase_noise = phase_noise
        self.charge_noise = charge_noise
        self.band = self.n = self.icp_code = None
        self.preset = self.pump_en = self.guard = self.restart = False

        # clear the PFD
        self.up = self.dn = False
        self.ref_time = self.fb_time = None
        self.lone = 0
        self.comparisons = []
        self.guard_cuts = 0

        # start the divider and the event queue
        self.queue = []
        self.sequence = 0
        self.fb_level = False
        self.fb_next = None
        self.divider = "held" if restart else "running"
        self.divider_n = int(n)
        self.noise_end = self.time
        self.noise_rate = 0.0

        self.control(band=band, n=n, icp_code=icp_code, preset=preset, pump_en=pump_en,
                     guard=guard, restart=restart)
        if self.divider == "running":
            self._start_count(float(divider_origin), initial=True)
        position = math.fmod(self.phase, CTL_RATIO)
        position += CTL_RATIO if position < 0 else 0
        self.ctl_level = position < CTL_RATIO / 2
        self.ctl_next = (math.floor(self.phase / 16) + 1) * 16.0

    # Construction

    @classmethod
    def from_file(cls, path, band, n, icp_code, **state):
        return cls(Plant.load(path), band, n, icp_code, **state)

    @classmethod
    def in_lock(cls, plant, band, n, icp_code, first_ref, **state):
        """A loop at its lock voltage whose next fb edge meets the reference edge first_ref,
        half a reference period from now, with the guard armed as in LOCKED."""
        vctrl = plant.lock_voltage(band, n)
        freq = plant.frequency(band, vctrl)
        start = first_ref - T_REF / 2
        phase = n - freq * (first_ref - plant.divider_delay - start)
        state.setdefault("guard", True)
        return cls(plant, band, n, icp_code, vctrl=vctrl, phase=phase, time=start, **state)

    # Controller outputs

    def control(self, band=None, n=None, icp_code=None, preset=None, pump_en=None, guard=None,
                restart=None):
        """Set any of the controller's outputs at the present time."""
        if band is not None:
            if not 0 <= int(band) <= 15:
                raise ValueError(f"band {band} outside 0 to 15")
            self.band = int(band)
        if n is not None:
            if not 8 <= int(n) <= 16:
                raise ValueError(f"divide ratio {n} outside 8 to 16")
            self.n = int(n)
        if icp_code is not None:
            if not 0 <= int(icp_code) <= 31:
                raise ValueError(f"pump code {icp_code} outside 0 to 31")
            self.icp_code = int(icp_code)
        if preset is not None:
            self.preset = bool(preset)
            if self.preset:
                self.v1 = self.v2 = self.plant.vset
        if pump_en is not None:
            self.pump_en = bool(pump_en)
        if restart is not None:
            if restart and self.divider != "held":
                self._hold_divider()
            elif not restart and self.divider == "held":
                self.divider = "armed"
            self.restart = bool(restart)
        if self.divider == "held":
            self.divider_n = self.n
        if guard is not None:
            self.guard = bool(guard)
            if self.guard and self.up != self.dn:
                since = self.ref_time if self.up else self.fb_time
                self._schedule(max(self.time, since + self.plant.guard), "guard", self.lone)

    # Public state

    @property
    def vctrl(self):
        return self.v2

    @property
    def vc1(self):
        return self.v1

    @property
    def frequency(self):
        return float(self.plant.frequency(self.band, self.v2))

    # Running

    def advance(self, t_end, ref_edges=()):
        """Run to t_end with the given reference rising edges, which must lie after the
        present time and no later than t_end. Returns [(time, "fb" or "ctlclk", level)]."""
        refs = [float(t) for t in ref_edges]
        if any(b <= a for a, b in zip(refs, refs[1:])):
            raise ValueError("reference edges must rise in time")
        if refs and (refs[0] <= self.time or refs[-1] > t_end):
            raise ValueError("reference edges must lie after the present time and by t_end")
        if t_end < self.time:
            raise ValueError(f"t_end {t_end:.6g} s lies before the present time {self.time:.6g} s")
        out = []
        index = 0
        while True:
            t_ref = refs[index] if index < len(refs) else math.inf
            t_queue = self.queue[0][0] if self.queue else math.inf
            stop = min(t_ref, t_queue, t_end, self.time + MAX_STEP)
            if self.phase_noise is not None:
                if self.noise_end <= self.time:
                    self._draw_noise()
                stop = min(stop, self.noise_end)

            # run to the stop or to the next divider transition on the way
            target, name = self._next_target()
            if self._step(stop, target):
                self._cross(name, target)
                continue

            # handle queued events first, then the reference
            while self.queue and self.queue[0][0] <= self.time:
                _, _, kind, data = heapq.heappop(self.queue)
                edge = self._handle(kind, data)
                if edge:
                    out.append(edge)
            if index < len(refs) and refs[index] <= self.time:
                self._reference()
                index += 1
            if self.time >= t_end and index >= len(refs) and not (
                    self.queue and self.queue[0][0] <= t_end):
                return out

    # Oscillator and filter

    def _current(self):
        current = self.plant.leakage
        if self.pump_en and not self.preset and self.icp_code:
            if self.up:
                current -= self.plant.pump_current(self.icp_code, self.v2, "up")
            if self.dn:
                current += self.plant.pump_current(self.icp_code, self.v2, "dn")
        return current

    def _states(self, current, h):
        p = self.plant
        if self.preset:
            return np.full_like(np.asarray(h, dtype=float), p.vset), None
        return filter_update(self.v2, self.v1, current, h, p.r, p.c1, p.c2)

    def _steady(self, current):
        return self.preset or (current == 0.0 and self.v2 == self.v1)

    def _phase_gain(self, current, h):
        if h <= 0:
            return 0.0
        if self._steady(current):
            return h * (self.frequency + self.noise_rate)
        v2, _ = self._states(current, h * NODES)
        f = self.plant.frequency(self.band, v2)
        return h * float(np.dot(WEIGHTS, f)) + self.noise_rate * h

    def _step(self, stop, target):
        """Advance the filter and the phase to stop, or to the time at which the phase
        reaches target; returns True in the second case."""
        h = stop - self.time
        current = self._current()
        gain = self._phase_gain(current, h)
        crossed = target is not None and self.phase + gain >= target
        if crossed:
            h = self._crossing(current, h, target - self.phase)
        if not self.preset:
            self.v2, self.v1 = (float(x) for x in filter_update(
                self.v2, self.v1, current, h, self.plant.r, self.plant.c1, self.plant.c2))
        self.phase = target if crossed else self.phase + gain
        self.time = self.time + h if crossed else stop
        return crossed

    def _crossing(self, current, h_max, wanted):
        """Time within h_max at which the phase has grown by wanted cycles."""
        if self._steady(current):
            return min(h_max, wanted / (self.frequency + self.noise_rate))
        low, high = 0.0, h_max
        h = min(h_max, max(0.0, wanted / (self.plant.frequency(self.band, self.v2) + self.noise_rate)))
        for _ in range(60):
            miss = self._phase_gain(current, h) - wanted
            if abs(miss) < 1e-9:
                return h
            if miss > 0:
                high = h
            else:
                low = h
            v2, _ = self._states(current, h)
            slope = float(self.plant.frequency(self.band, v2)) + self.noise_rate
            guess = h - miss / slope
            h = guess if low < guess < high else 0.5 * (low + high)
        raise RuntimeError("phase crossing did not converge")

    def _draw_noise(self):
        end = self.time + NOISE_CHUNK
        excess = float(self.phase_noise(self.time, end))
        self.noise_rate = excess / NOISE_CHUNK
        self.noise_end = end

    # Divider

    def _next_target(self):
        options = [(self.ctl_next, "ctlclk")]
        if self.divider == "running" and self.fb_next is not None:
            options.append((self.fb_next[0], "fb"))
        return min(options)

    def _start_count(self, origin, initial=False):
        """Count from origin in phase, fb rising every divider_n cycles after it."""
        self.divider = "running"
        self.fb_origin = origin
        n, high = self.divider_n, self.plant.fb_high
        if initial and self.phase >= origin:
            last = origin + math.floor((self.phase - origin) / n) * n
            if last > origin and self.phase - last < high:
                self.fb_level = True
                self.fb_next = (last + high, False)
                return
            self.fb_level = False
            self.fb_next = (last + n, True)
            return
        self.fb_next = (origin + n, True)

    def _hold_divider(self):
        self.divider = "held"
        self.fb_next = None
        self.queue = [item for item in self.queue if item[2] != "fb"]
        heapq.heapify(self.queue)
        if self.fb_level:
            self._schedule(self.time, "fb", False)

    def _cross(self, name, target):
        if name == "ctlclk":
            self.ctl_next = target + 16.0
            self._schedule(self.time + self.plant.ctlclk_delay, "ctlclk", not self.ctl_level)
            self.ctl_level = not self.ctl_level
            return
        level = self.fb_next[1]
        if level:
            self.fb_next = (target + self.plant.fb_high, False)
        else:
            self.fb_next = (target - self.plant.fb_high + self.divider_n, True)
        self._schedule(self.time + self.plant.divider_delay, "fb", level)

    # PFD and pump

    def _schedule(self, time, kind, data):
        self.sequence += 1
        heapq.heappush(self.queue, (time, self.sequence, kind, data))

    def _reference(self):
        if self.divider == "armed":
            # Count from the last of the eight phases to rise at or before the edge, which takes
            # the divider's own delay off the first fb edge.
            self._start_count(math.floor(8 * self.phase + 1e-9) / 8)
        if not self.up:
            self.up = True
            self.ref_time = self.time
            self._pulse_started()

    def _handle(self, kind, data):
        if kind == "fb":
            self.fb_level = data
            if data and not self.dn:
                self.dn = True
                self.fb_time = self.time
                self._pulse_started()
            return (self.time, "fb", int(data))
        if kind == "ctlclk":
            return (self.time, "ctlclk", int(data))
        if kind == "reset":
            if self.up and self.dn:
                self._compare()
            return None
        if kind == "guard":
            if self.guard and data == self.lone and self.up != self.dn:
                self.up = self.dn = False
                self.guard_cuts += 1
            return None
        raise ValueError(f"unknown event {kind}")

    def _pulse_started(self):
        if self.up and self.dn:
            self._schedule(self.time + self.plant.reset, "reset", None)
        else:
            self.lone += 1
            if self.guard:
                self._schedule(self.time + self.plant.guard, "guard", self.lone)

    def _compare(self):
        """End of a comparison: both pulses fall, and the pump's edge charge is added."""
        error = self.fb_time - self.ref_time
        self.up = self.dn = False
        charge = 0.0
        if self.pump_en and not self.preset and self.icp_code:
            charge = self.plant.charge_correction(error, self.icp_code, self.v2)
            if self.charge_noise is not None:
                charge += float(self.charge_noise(len(self.comparisons)))
            self.v2 += charge / self.plant.c2
        self.comparisons.append((self.ref_time, self.fb_time))


def phase_errors(comparisons):
    """fb minus ref of each comparison, s."""
    return np.array([fb - ref for ref, fb in comparisons])


def reference_edges(first, count, period=T_REF):
    return [first + k * period for k in range(count)]


__all__ = ["EventLoop", "filter_update", "phase_errors", "reference_edges", "F_REF", "T_REF"]
