# Loop figures from a measured plant

import copy
import dataclasses
import math

import numpy as np

from model import loop as linear
from model.events import EventLoop
from model.plant import BANDS, F_REF, RATIOS, T_REF, Plant, PlantError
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

RETURN_PHASES = 16
SYNC_FLOPS = 2          # rising ctlclk flops on missing and on good
MONITOR_START = 5       # fb falls from the monitor's enable to its first check


@dataclasses.dataclass
class Relock:
    n: int
    band: int
    code: int
    leakage: float
    offset: float           # s the return lies after the old reference grid
    relock: float           # s from the first reference edge after the gap, inf if never
    codes_held: bool
    pump_off: float         # s from the first missing reference edge to pump off
    hold: float             # s from the first missing reference edge to HOLD
    locked: float           # s from the first reference edge after the gap to LOCKED
    first_error: float      # first restarted fb edge minus reference edge 8 of the return
    missing_again: float    # s from the first edge after the gap to a second missing flag, nan if none
    errors: np.ndarray      # fb minus ref at every reference edge after the gap

    @property
    def status(self):
        if not math.isnan(self.missing_again):
            return f"monitor flags a missing edge {self.missing_again * 1e9:.1f} ns into the return"
        if math.isinf(self.relock):
            return "not within 20 ps at the end of the run"
        return "relocked"


def return_offsets(n, count=RETURN_PHASES):
    """Return phases spread evenly over one VCO phase step (an eighth of a VCO period) at N."""
    step = 1 / (8 * n * F_REF)
    return [k / count * step for k in range(count)]


def toggle_samples(falls, refs):
    """ref_toggle as each falling fb edge samples it, the parity of the reference edges at
    or before the fall."""
    return np.searchsorted(np.asarray(refs, dtype=float), np.asarray(falls, dtype=float),
                           side="right") % 2


def first_missing(falls, refs, first_check=2):
    """Time of the first fall, from index first_check on, at which the reference monitor
    sets missing, because the samples of the two falls before it are equal; None if none."""
    falls = np.asarray(falls, dtype=float)
    if first_check < 2:
        raise ValueError("the monitor compares the two samples before a fall")
    samples = toggle_samples(falls, refs)
    for k in range(first_check, falls.size):
        if samples[k - 1] == samples[k - 2]:
            return float(falls[k])
    return None


def monitor_flag(falls, refs, enabled=None):
    """Time at which the reference monitor sets missing, None if it never does. enabled is the
    time its enable rose, or None for a monitor running since before the first fall. After
    the enable the first check comes on the sixth fall, after the two falls of the reset
    synchroniser and the three of the warm-up."""
    falls = np.asarray(falls, dtype=float)
    if enabled is None:
        return first_missing(falls, refs)
    return first_missing(falls[falls > enabled], refs, MONITOR_START)


def nth_after(times, start, count):
    """The count-th time strictly after start, None if the list ends first."""
    later = np.asarray(times, dtype=float)
    later = later[later > start]
    return float(later[count - 1]) if later.size >= count else None


def _edges(log, name, level):
    return np.array([time for time, kind, value in log if kind == name and value == level])


def _advance_to(loop, t_end, refs, log):
    low, high = np.searchsorted(refs, [loop.time, t_end], side="right")
    log.extend(loop.advance(t_end, refs[low:high]))


def relock(plant, band, n, code, leakage=None, offset=0.0, settle=60, gap=1e-6, after=150):
    """One relock case, the reference coming back offset seconds after its old grid."""
    return relocks(plant, band, n, code, leakage, [offset], settle, gap, after)[0]


def relocks(plant, band, n, code, leakage=None, offsets=(0.0,), settle=60, gap=1e-6, after=150):
    """Lock, a gap of reference edges, and relock at each return offset, with the controller
    timed as its RTL.

    The monitor samples ref_toggle on falling fb edges and stops the pump at the fall that
    sees two equal samples. HOLD follows on the third rising ctlclk edge after that and
    changes nothing the loop sees, because the divider runs on until the reference domain
    restarts it. Counting the edges of the return from 1, restart rises on edge 3 and falls
    on edge 6, edge 7 starts the divider, the pump comes back at the falling edge after
    edge 7, and LOCKED follows on the third rising ctlclk edge after edge 8. A missing edge
    that the re-enabled monitor flags would take the controller back to HOLD, so it counts
    as a failed relock. The run up to the return is shared by every offset."""
    if not isinstance(plant, Plant):
        raise PlantError("the relock needs a Plant")
    offsets = [float(offset) for offset in offsets]
    if not offsets or not all(0.0 <= offset < T_REF for offset in offsets):
        raise ValueError(f"return offsets {offsets} s not all within one reference period")
    if after < 20:
        raise ValueError(f"{after} reference edges after the gap, at least 20 needed")
    if leakage is not None:
        if not math.isfinite(leakage):
            raise ValueError(f"leakage {leakage!r} A is not finite")
        plant = dataclasses.replace(plant, leakage=leakage, _curves={})
    first = T_REF
    loop = EventLoop.in_lock(plant, band, n, code, first_ref=first)
    before = first + T_REF * np.arange(settle)
    lost = before[-1] + T_REF
    split = before[-1] + gap - T_REF / 2
    log = []

    # run in lock past the last edge before the gap
    _advance_to(loop, before[-1] + T_REF / 4, before, log)
    if monitor_flag(_edges(log, "fb", 0), before) is not None:
        raise RuntimeError("the reference monitor flags a missing edge with the reference present")

    # Find the flagging fall on a copy, then run the loop itself to it. The pump must go off
    # at that fall, and the log only gives it after the loop has passed it.
    probe = _copy(loop)
    probe_log = list(log)
    pump_off_at = None
    while pump_off_at is None:
        if probe.time + T_REF >= split:
            raise RuntimeError("the reference monitor never saw the gap")
        _advance_to(probe, probe.time + T_REF, before, probe_log)
        pump_off_at = monitor_flag(_edges(probe_log, "fb", 0), before)
    if pump_off_at < lost:
        raise RuntimeError("the reference monitor flags a missing edge with the reference present")
    _advance_to(loop, pump_off_at, before, log)
    loop.control(pump_en=False)

    # run on through the gap to just before the earliest return
    _advance_to(loop, split, before, log)

    results = []
    for offset in offsets:
        returned = before[-1] + gap + offset + T_REF * np.arange(after)
        refs = np.concatenate([before, returned])
        run, run_log = _copy(loop), list(log)

        # hold the divider from edge 3 to edge 6 of the return, pump on half a period after edge 7
        _advance_to(run, returned[2], refs, run_log)
        run.control(restart=True)
        _advance_to(run, returned[5], refs, run_log)
        run.control(restart=False)
        _advance_to(run, returned[6] + T_REF / 2, refs, run_log)
        run.control(pump_en=True)
        _advance_to(run, returned[-1] + T_REF / 2, refs, run_log)

        # time HOLD and LOCKED from the ctlclk edges
        ctl_rises = _edges(run_log, "ctlclk", 1)
        hold_at = nth_after(ctl_rises, pump_off_at, SYNC_FLOPS + 1)
        if hold_at is None or hold_at >= returned[0]:
            raise RuntimeError("HOLD is not reached before the reference returns")
        locked_at = nth_after(ctl_rises, returned[7], SYNC_FLOPS + 1)
        if locked_at is None:
            raise RuntimeError("the run ends before the controller is back in LOCKED")

        # check the re-enabled monitor to the end of the run
        falls = _edges(run_log, "fb", 0)
        if np.count_nonzero(falls > locked_at) <= MONITOR_START:
            raise RuntimeError("the run ends before the re-enabled monitor checks an edge")
        flagged = monitor_flag(falls, refs, locked_at)
        missing_again = math.nan if flagged is None else flagged - returned[0]

        # judge every edge after the gap
        rises = _edges(run_log, "fb", 1)
        errors = phase_errors(returned, rises)
        restarted = rises[rises > returned[6]]
        first_error = restarted[0] - returned[7] if restarted.size else math.nan
        outside = np.nonzero(np.abs(errors) > LOCK_WINDOW)[0]
        if flagged is not None:
            time = math.inf
        elif outside.size == 0:
            time = 0.0
        elif outside[-1] >= returned.size - 10:
            time = math.inf
        else:
            time = returned[outside[-1] + 1] - returned[0]
        low, high = plant.window
        held = (run.band == band and run.icp_code == code and math.isfinite(time)
                and low <= run.vctrl <= high)
        results.append(Relock(n, band, code, plant.leakage, offset, time, held,
                              pump_off_at - lost, hold_at - lost, locked_at - returned[0],
                              first_error, missing_again, errors))
    return results


def _copy(loop):
    return copy.deepcopy(loop, {id(loop.plant): loop.plant})


def worst_relock(results):
    """The case with the longest relock, a relock that never comes being the longest, and
    the figures over every case. The first of equal cases is kept."""
    results = list(results)
    if not results:
        raise ValueError("no relock cases")
    for result in results:
        values = (result.relock, result.pump_off, result.hold, result.first_error)
        if any(math.isnan(v) for v in values) or not all(
                math.isfinite(v) for v in values[1:]):
            raise ValueError(f"relock case at N = {result.n}, offset {result.offset:.3g} s "
                             "holds a missing figure")
    worst = results[0]
    for result in results[1:]:
        if result.relock > worst.relock:
            worst = result
    errors = [r.first_error for r in results]
    return {"worst": worst, "relock": worst.relock,
            "codes_held": all(r.codes_held for r in results),
            "missed": sum(1 for r in results if math.isinf(r.relock)),
            "pump_off": max(r.pump_off for r in results),
            "hold": max(r.hold for r in results),
            "first_error_min": min(errors), "first_error_max": max(errors)}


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
