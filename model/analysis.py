# Loop figures from a measured plant

import dataclasses
import math

import numpy as np

from model import loop as linear
from model.events import EventLoop
from model.plant import BANDS, F_REF, RATIOS, T_REF
from peafly.measure import phase_errors

LOCK_WINDOW = 20e-12
BW_LOW, BW_HIGH = 7e6, 13e6


# Band search

def window_count(freq, reference_cycles):
    """ctlclk cycles (the oscillator over 32) counted in a window of reference cycles."""
    return math.floor(freq / 32 * reference_cycles / F_REF)


def search_band(at_vset, n):
    """Band that the controller keeps: successive approximation from the MSB, keeping each
    bit while the count over 256 reference cycles at vset is below 8 N, then the chosen band
    and the next one up counted over 2048 cycles and the nearer to 64 N kept (the lower on a tie)."""
    if len(at_vset) != BANDS:
        raise ValueError(f"{len(at_vset)} band frequencies, expected {BANDS}")
    band = 0
    for bit in (8, 4, 2, 1):
        if window_count(at_vset[band | bit], 256) < 8 * n:
            band |= bit
    if band < BANDS - 1:
        here = abs(window_count(at_vset[band], 2048) - 64 * n)
        above = abs(window_count(at_vset[band + 1], 2048) - 64 * n)
        if above < here:
            band += 1
    return band


def chosen_bands(plant):
    at_vset = [plant.at_vset(b) for b in range(BANDS)]
    return {n: search_band(at_vset, n) for n in RATIOS}


# Linear loop at a lock point

def linear_loop(plant, band, n, code):
    """Linear loop at the band's lock voltage, with Kvco from the measured curve there and
    the pump's current at that voltage times its narrow-pulse gain."""
    vlock = plant.lock_voltage(band, n)
    kvco = abs(plant.kvco(band, vlock))
    icp = plant.icp(code, vlock) * plant.pulse_gain()
    return linear.Loop(icp, kvco, n, plant.r, plant.c1, plant.c2), vlock


def loop_figures(plant, table):
    """Bandwidth and phase margin at every N with the band the search picks."""
    rows = []
    for n, band in chosen_bands(plant).items():
        code = table[band, n]
        loop, vlock = linear_loop(plant, band, n, code)
        rows.append({"n": n, "band": band, "code": code, "vlock": vlock, "kvco": loop.kvco,
                     "icp": loop.icp, "r": loop.r, "c1": loop.c1, "c2": loop.c2,
                     "bw": linear.bandwidth(loop), "pm": linear.phase_margin(loop)})
    return rows


# Relock after a loss of reference

@dataclasses.dataclass
class Relock:
    n: int
    band: int
    code: int
    leakage: float
    relock: float           # s from the first reference edge after the gap, inf if never
    codes_held: bool
    hold_entered: float     # s after the last reference edge before the gap
    errors: np.ndarray      # fb minus ref at every reference edge after the gap


def _advance_to(loop, t_end, refs, log):
    inside = [t for t in refs if loop.time < t <= t_end]
    log.extend(loop.advance(t_end, inside))


def relock(plant, band, n, code, leakage=None, settle=60, gap=1e-6, after=150, tick=50e-12):
    """Lock, a gap of reference edges, and relock, with the controller as in LOCKED and
    HOLD: the guard armed, the reference monitor sampling a ref toggle on each falling fb
    edge, HOLD taken on the next ctlclk edge (pump off, divider held in restart), and the
    resume as the controller's reference domain times it, counting the edges of the return
    from 1: two edges synchronise the hold, restart falls on edge 6 (the fourth good edge
    after them), edge 7 starts the divider, and the pump comes on at the falling reference
    edge after edge 7, once the guard has ended that edge's lone UP pulse."""
    if leakage is not None:
        plant = dataclasses.replace(plant, leakage=leakage, _curves={})
    first = T_REF
    loop = EventLoop.in_lock(plant, band, n, code, first_ref=first)
    before = [first + k * T_REF for k in range(settle)]
    resume = before[-1] + gap
    refs = before + [resume + k * T_REF for k in range(after)]
    log = []

    # run locked until the monitor sees a missing edge
    _advance_to(loop, before[-1] + T_REF / 4, refs, log)
    falls = [time for time, name, level in log if name == "fb" and not level]
    seen = sum(1 for r in refs if r <= falls[-1]) % 2 if falls else None
    missed_at, hold_at = None, None
    t = loop.time
    while hold_at is None:
        t += tick
        if t > resume:
            raise RuntimeError("the reference monitor never saw the gap")
        start = len(log)
        _advance_to(loop, t, refs, log)
        for time, name, level in log[start:]:
            if name == "fb" and not level:
                sample = sum(1 for r in refs if r <= time) % 2
                if sample == seen and missed_at is None:
                    missed_at = time
                seen = sample
            elif name == "ctlclk" and level and missed_at is not None and hold_at is None:
                hold_at = time
        if hold_at is not None:
            loop.control(pump_en=False, restart=True)

    # release restart on edge 6 of the return, and enable the pump half a period after edge 7
    _advance_to(loop, refs[settle + 5] + tick, refs, log)
    loop.control(restart=False)
    _advance_to(loop, refs[settle + 6] + T_REF / 2, refs, log)
    loop.control(pump_en=True)
    _advance_to(loop, refs[-1] + T_REF / 2, refs, log)

    # judge every edge after the gap
    fb = np.array([time for time, name, level in log if name == "fb" and level])
    after_gap = np.array(refs[settle:])
    errors = phase_errors(after_gap, fb)
    outside = np.nonzero(np.abs(errors) > LOCK_WINDOW)[0]
    if outside.size == 0:
        time = 0.0
    elif outside[-1] >= after_gap.size - 10:
        time = math.inf
    else:
        time = after_gap[outside[-1] + 1] - after_gap[0]
    low, high = plant.window
    held = (loop.band == band and loop.icp_code == code and math.isfinite(time)
            and low <= loop.vctrl <= high)
    return Relock(n, band, code, plant.leakage, time, held, hold_at - before[-1], errors)


# Pump code table

def code_for_corners(loops, codes=range(1, 32)):
    """Pump code that centres the bandwidth in 7 to 13 MHz over the given loops, each a
    (Loop, function giving the loop's pump current at a code) pair. The code with the
    largest worst-case distance to either limit is kept, the lower code on a tie."""
    best = None
    for code in codes:
        widths = [linear.bandwidth(dataclasses.replace(loop, icp=current(code)))
                  for loop, current in loops]
        margin = min(min(w - BW_LOW, BW_HIGH - w) for w in widths)
        if best is None or margin > best[0] + 1e-3:
            best = (margin, code)
    return best[1]
