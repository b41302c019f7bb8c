# Power bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.loop import (EDGE, F_REF, T_REF, bits, driven, driven_levels, held_sources,   # noqa: E402
                          logic_sources, pfd_idle, pump_operating_point, ref_pwl, ring_start)
from peafly import cp_measure, measure, spice, vco_char                                         # noqa: E402
from peafly.spice import figure, progress                                                 # noqa: E402

RATIO = 16
FREQ = 16
ICP_CODE = 8
RELEASE = 0.3e-9
FIRST_REF = 0.5e-9
RSTB = 0.2e-9
MAX_STEP = 5e-12

# Average over one reference period that holds the first compared edge, so whole cycles of
# the ring, the divider, the adder and the reference. ctlclk (VCO / 32) passes one edge in
# every such window. The window ends 2.4 ns after the compared edge, which takes in the
# reset pulse and the pump's answer to it, and so starts at 2.9 ns, once the adder gives
# whole output periods. Its first edge comes about 1.5 ns after rstb rises, two synchroniser
# cycles and a VCO cycle of commit later, but from no initial state the output starts high,
# so its first rise came at 2.64 ns at tt.
WINDOW = T_REF
AFTER_EDGE = 2.4e-9

# The pump comes on 0.4 ns after the first reference edge, once the guard has ended that
# edge's lone UP pulse, as the controller enables it after a restart.
PUMP_ON = 0.4e-9
PROBE_AFTER = 0.25e-9
LOCK_WINDOW = 20e-12

# Each one-point run of the vctrl search measures from 0.75 ns after the supply ramp. Near
# 4 GHz the ring is within 0.01 % of its final frequency by then, against the search's
# 0.2 % tolerance.
SECANT_START = 0.6e-9


def period_across(edges, at):
    """Time from the last edge at or before at to the first edge after it."""
    edges = np.asarray(edges, dtype=float)
    before, after = edges[edges <= at], edges[edges > at]
    if not before.size or not after.size:
        raise measure.MeasureError(f"no edge on either side of {at:.4g} s")
    return float(after[0] - before[-1])


def first_offset(time, fb, level, refs):
    """Time from the second reference edge to the first divided edge after the first one,
    positive when fb is late. That edge must lie within a quarter period of the second."""
    rises = measure.crossings(time, fb, level, "rise")
    rises = rises[rises > refs[0] + T_REF / 2]
    if not rises.size:
        raise measure.MeasureError("no divided edge after the restart")
    offset = float(rises[0] - refs[1])
    if abs(offset) > T_REF / 4:
        raise measure.MeasureError(f"first divided edge {offset*1e12:.0f} ps from the reference")
    return offset


def deck(cfg, top, band, vctrl, rest, refs, stop):
    """The whole IP ("whole") or the loop with the adder's input stages as loads ("loop"),
    from the pump at rest and the ring running, with the pump enabled after the first
    reference edge as the controller does."""
    vdd = cfg["vdd"]
    whole = top == "whole"
    groups = [("b", band, 4), ("n", RATIO, 5), ("icp", ICP_CODE, 5)]
    if whole:
        groups += [("f", FREQ, 7), ("d", 0, 3)]
    names = {prefix: [f"{prefix}{i}" for i in range(width)] for prefix, _, width in groups}
    logic = {"enable": vdd, "guard": vdd, "preset": 0, "pump_en": 0, "restart": vdd, "ref": 0}
    if whole:
        logic.update(rstb=0, load=0)
    for prefix, value, width in groups:
        logic.update({f"{prefix}{i}": vdd * b for i, b in enumerate(bits(value, width))})
    sources = {"vdd": vdd, **driven_levels(logic), **pfd_idle(vdd, "xip.")}
    ring = {node.replace("xloop.", "xip."): level for node, level in ring_start(vdd).items()}
    held = held_sources({f"xip.{node}": value for node, value in rest.items()})
    codes = "\n".join(logic_sources(names[prefix], bits(value, width), vdd)
                      for prefix, value, width in groups)
    pins = " ".join(" ".join(names[p]) for p in ("b", "n", "icp"))
    pump_on = refs[0] + PUMP_ON
    if whole:
        instance = (f"Xip vdd 0 enable ref pump_en preset guard restart {pins}\n"
                    f"+ rstb {' '.join(names['f'])} {' '.join(names['d'])} load ack clk_out vctrl fb "
                    f"ctlclk peafly")
        adder = "\n".join([driven("rstb", f"PWL(0 0 {RSTB} 0 {RSTB + EDGE} {vdd})"),
                           driven("load", 0), "Cload clk_out 0 20f"])
        saved = "wrdata power.txt i(Vdd) v(clk_out) v(xip.ph0) v(ref) v(fb) v(xip.vbn) v(xip.xcp.vbnup)"
    else:
        instance = f"Xip vdd 0 enable ref pump_en preset guard restart {pins}\n+ vctrl fb ctlclk peafly_loop"
        adder = ""
        saved = "wrdata probe.txt v(ref) v(fb)"
    return f"""
.include {ROOT / 'ip' / ('peafly.spice' if whole else 'peafly_loop.spice')}
Vdd vdd 0 {{vdd}}
{driven("ref", f"PWL({ref_pwl(refs, vdd, stop)})")}
{instance}
{driven("enable", vdd)}
{driven("guard", vdd)}
{driven("preset", 0)}
{driven("pump_en", f"PWL(0 0 {pump_on} 0 {pump_on + EDGE} {vdd})")}
{driven("restart", f"PWL(0 {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)")}
{adder}
{codes}
* start the bias and pump at rest and the ring running
.ic v(vctrl)={vctrl} v(xip.xlpf.mid)={vctrl} {held}
.ic {held_sources(ring)}
.ic {held_sources(sources)}
.option method=trap minbreak=1e-14
.tran 1p {stop:.6e} 0 {MAX_STEP:.3g} uic
.control
set wr_singlescale
run
{saved}
{spice.end_marker()}
.endc
"""


def main():
    cfg = spice.corner()
    vdd = cfg["vdd"]
    target = RATIO * F_REF
    band, vctrl = vco_char.find_vctrl(cfg, target, cfg["dir"] / "find", secant_start=SECANT_START)
    progress(f"band {band}, vctrl {vctrl:.4f} V for {target/1e9:.2f} GHz")

    # start the bias and pump at rest, so the window sees no start-up current
    rest = pump_operating_point(cfg, vctrl, ICP_CODE, name="pump_lock")
    progress(f"pump at rest: vbn {rest['vbn']:.4f} V, vbp {rest['vbp']:.4f} V")

    # Find where the first divided edge lands on the loop alone. The restart starts the count
    # on the last phase at or before the reference edge, so that edge is off by the divider's
    # own delay less part of a phase step, which the loop would take several reference cycles
    # to remove.
    probe_refs = FIRST_REF + T_REF * np.arange(2)
    probe_stop = probe_refs[1] + PROBE_AFTER
    body = deck(cfg, "loop", band, vctrl, rest, probe_refs, probe_stop)
    folder = spice.run("probe", "Loop alone to its first divided edge", body, cfg, stop_time=probe_stop)
    wave = spice.read_wrdata(folder / "probe.txt", ["ref", "fb"])
    offset = first_offset(wave["time"], wave["fb"], vdd / 2, probe_refs)
    progress(f"first divided edge {offset*1e12:+.1f} ps from the second reference edge")

    # reference from the start, every edge after the first moved by that offset
    refs = np.concatenate([[FIRST_REF], FIRST_REF + offset + T_REF * np.arange(1, 3)])
    # the deck's stop time as written, so that the window ends on the run's last point
    stop = float(f"{refs[1] + AFTER_EDGE:.6e}")
    begin = stop - WINDOW
    body = deck(cfg, "whole", band, vctrl, rest, refs, stop)
    folder = spice.run("power", "Supply power of the whole IP", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "power.txt", ["idd", "clk", "ph0", "ref", "fb", "vbn", "vbnup"])
    t = wave["time"]

    # check that the bias and the replica hold their rest levels through the window
    for node, key in (("vbn", "vbn"), ("xcp.vbnup", "vbnup")):
        inside = t >= begin
        moved = np.max(np.abs(wave[key][inside] - rest[node]))
        progress(f"{node} within {moved*1e3:.2f} mV of its rest level in the window")
        if moved > 5e-3:
            raise measure.MeasureError(f"{node} moves {moved*1e3:.1f} mV in the window")

    # check lock: the ring's and the output's frequency, and the phase error
    f_vco = measure.frequency(t, wave["ph0"], vdd / 2, after=begin)
    f_out = measure.frequency(t, wave["clk"], vdd / 2, after=begin)
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    error = measure.phase_errors(ref[1:2], fb)[0]
    progress(f"VCO {f_vco/1e9:.4f} GHz, output {f_out/1e9:.4f} GHz, fb {error*1e12:+.1f} ps "
             "at the compared edge in the window")
    if abs(f_vco - target) > 0.01 * target:
        raise measure.MeasureError(f"VCO at {f_vco/1e9:.3f} GHz, not {target/1e9:.2f} GHz")
    if abs(f_out - f_vco * 8 / FREQ) > 0.02 * f_out:
        raise measure.MeasureError(f"output at {f_out/1e9:.3f} GHz, not 8 f_VCO/FREQ")
    across = period_across(measure.crossings(t, wave["clk"], vdd / 2, "rise"), begin)
    if abs(across * f_out - 1) > 0.02:
        raise measure.MeasureError(f"the output period across the window's start is "
                                   f"{across*1e12:.0f} ps, not yet the output's own")
    if abs(error) > LOCK_WINDOW:
        raise measure.MeasureError(f"divided edge {error*1e12:.1f} ps from the reference, "
                                   f"outside the {LOCK_WINDOW*1e12:.0f} ps lock window")

    # average the supply current over the window
    current = -cp_measure.window_mean(t, wave["idd"], begin, stop)
    progress(f"supply {current*1e3:.3f} mA over {begin*1e9:.2f} to {stop*1e9:.2f} ns")
    figure("total_mw", current * vdd * 1e3)
    figure("vco_ghz", f_vco / 1e9)
    figure("out_ghz", f_out / 1e9)
    figure("fb_error_ps", error * 1e12)


if __name__ == "__main__":
    spice.bench_main(main, "power")
