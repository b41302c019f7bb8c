# Closed-loop bench

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cp import PFD_IDLE_HIGH, PFD_IDLE_LOW     # noqa: E402
from model import loop as linear                      # noqa: E402
from peafly import measure, spice, vco_char            # noqa: E402
from peafly.spice import figure, progress              # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = {"tt": 12, "ss": 12, "ff": 12}
STEP = 100e-12          # phase error at the start of the settling run
TRANSISTOR_CYCLES = 10
EDGE = 15e-12


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def logic_sources(names, values, vdd):
    return "\n".join(f"V{n} {n} 0 {vdd if v else 0}" for n, v in zip(names, values))


def held_sources(levels):
    """Initial conditions of the nodes that sources drive. With uic, a capacitor from a bias
    line to vdd otherwise starts as if vdd were at 0 V, and the bias and the pump's
    replica loop are kicked far off their rest point."""
    return " ".join(f"v({node})={value:.6g}" for node, value in levels.items())


def pfd_idle(vdd, prefix):
    """PFD nodes and outputs at rest, so a uic start does not begin inside a reset."""
    levels = {f"{prefix}xpfd.{n}": vdd for n in PFD_IDLE_HIGH}
    levels.update({f"{prefix}xpfd.{n}": 0 for n in PFD_IDLE_LOW})
    levels.update({f"{prefix}up": 0, f"{prefix}dn": 0, f"{prefix}upb": vdd, f"{prefix}dnb": vdd})
    return levels


def ref_pwl(edges, vdd, stop):
    """Reference clock with 50 % duty and real edges at the given rising times."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + EDGE, 0.0)]
    if stop > points[-1][0]:
        points.append((stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def fit_oscillator(cfg, band, folder):
    """Cubic fit of f(vctrl) over the control window, from transistor runs at this corner."""
    vdd = cfg["vdd"]
    vctrls = np.linspace(0.15, vdd - 0.15, 6)
    freqs = np.array(vco_char.measure(cfg, band, list(vctrls), folder))
    coef = np.polyfit(vctrls, freqs, 3)[::-1]
    worst = np.max(np.abs(np.polyval(coef[::-1], vctrls) - freqs) / freqs)
    progress(f"band {band} fit: f = {freqs.min()/1e9:.3f} to {freqs.max()/1e9:.3f} GHz, "
             f"worst residue {worst*100:.3f} %")
    return coef


def lock_voltage(coef, target, vdd):
    roots = np.roots(np.subtract(coef[::-1], [0, 0, 0, target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= vdd]
    if not real:
        raise measure.MeasureError(f"band does not reach {target/1e9:.3f} GHz")
    return min(real, key=lambda v: abs(v - vdd / 2))


def settling_run(cfg, band, n, code, coef, vset, duration):
    """Transistor PFD, pump, filter and bias with the behavioural oscillator and divider."""
    vdd = cfg["vdd"]
    f_vset = np.polyval(coef[::-1], vset)
    release = 2e-9
    first = 3e-9
    # start the divided clock STEP late at the first compared reference edge
    phase0 = n - f_vset * (first + STEP)
    refs = first + T_REF * np.arange(int(duration / T_REF) + 2)
    stop = refs[-1] + T_REF / 4
    rest = pump_operating_point(cfg, vset, code, enabled=False)
    held = held_sources(rest)
    sources = {"vdd": vdd, "enable": vdd, "guard": 0, "preset": vdd, "pump_en": 0,
               "refs": 0, "ref": 0, **pfd_idle(vdd, "")}
    sources.update({f"icp{i}": vdd * b for i, b in enumerate(bits(code, 5))})
    body = f"""
.include {ROOT / 'benches' / 'behavioural.spice'}
Vdd vdd 0 {{vdd}}
Vref refs 0 PWL({ref_pwl(refs, vdd, stop)})
Rref refs ref 200
Xbias vdd 0 enable vbn vbp bias
Xpfd vdd 0 ref fb guard up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb pump_en {' '.join(f'icp{i}' for i in range(5))} preset vbn vbp vctrl cp
Xlpf vctrl 0 lpf
Xosc vdd 0 vctrl fb vco_div_model fnom={n * F_REF} f0={coef[0]} f1={coef[1]} f2={coef[2]} f3={coef[3]} ratio={n} phase0={phase0}
Cfb fb 0 0.5f
Venable enable 0 {vdd}
Vguard guard 0 0
Vpreset preset 0 PWL(0 {vdd} {release} {vdd} {release + EDGE} 0)
Vpump pump_en 0 PWL(0 0 {release} 0 {release + EDGE} {vdd})
{logic_sources([f'icp{i}' for i in range(5)], bits(code, 5), vdd)}
* start the bias and pump at rest, as the transistor runs do
.ic v(xosc.excess)={phase0} v(vctrl)={vset} v(xlpf.mid)={vset} {held}
.ic {held_sources(sources)}
.option method=trap reltol=1e-4 minbreak=1e-14
.tran 1p {stop:.6e} 0 5p uic
.control
set wr_singlescale
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
{spice.end_marker()}
.endc
"""
    folder = spice.run("settle", "Loop settling with behavioural oscillator", body, cfg,
                       stop_time=stop)
    wave = spice.read_wrdata(folder / "settle.txt", ["ref", "fb", "vctrl"])
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    ref = ref[ref > first - 1e-12]
    errors = measure.phase_errors(ref, fb)
    tail = wave["time"] > stop - 4 * T_REF
    return errors, float(np.mean(wave["vctrl"][tail])), wave


def pump_deck(cfg, vctrl, code, enabled, control):
    vdd = cfg["vdd"]
    return f"""
.option itl1=500 rshunt=1e10
Vdd vdd 0 PWL(0 0 1n {vdd})
Xbias vdd 0 enable vbn vbp bias
Xcp vdd 0 up upb dn dnb pump_en {' '.join(f'icp{i}' for i in range(5))} preset vbn vbp vctrl cp
Vctrl vctrl 0 {vctrl}
Vup up 0 0
Vupb upb 0 PWL(0 0 1n {vdd})
Vdn dn 0 0
Vdnb dnb 0 PWL(0 0 1n {vdd})
Venable enable 0 PWL(0 0 1n {vdd})
Vpump pump_en 0 PWL(0 0 1n {vdd if enabled else 0})
Vpreset preset 0 PWL(0 0 1n {0 if enabled else vdd})
{logic_sources([f'icp{i}' for i in range(5)], bits(code, 5), vdd)}
{control}
"""


def pump_operating_point(cfg, vctrl, code, enabled=True):
    """Node voltages of the bias and pump at rest with vctrl held, to start the loop decks.

    The bias and the pump's replica loop take 13 to 39 ns to start from a supply ramp, far
    longer than the transistor runs, so those runs start from the state that a 250 ns
    start-up of the bias and pump alone reaches. A DC solve is not used, because the bias
    and the replica loop have more than one DC solution."""
    names = pump_deck(cfg, vctrl, code, enabled, ".control\nop\nprint all\n.endc")
    folder = spice.run("pump_nodes", "Pump nodes", names, cfg)
    text = (folder / "ngspice.log").read_text()
    nodes = [n for n, _ in re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", text, re.M)
             if n.startswith(("xbias.", "xcp.")) or n in ("vbn", "vbp")]
    if "vbn" not in nodes or "xcp.dump" not in nodes:
        raise measure.MeasureError("pump nodes not found in the log")
    stop = 250e-9
    control = (".option method=trap\n.tran 10p 250n 0 50p\n.control\nset wr_singlescale\nrun\n"
               f"wrdata rest.txt {' '.join(f'v({n})' for n in nodes)}\n{spice.end_marker()}\n.endc")
    folder = spice.run("pump_rest", "Pump at rest", pump_deck(cfg, vctrl, code, enabled, control),
                       cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "rest.txt", nodes)
    return {n: float(wave[n][-1]) for n in nodes}


def transistor_deck(cfg, band, n, code, vstart, refs, stop, name, preset_until=None):
    """peafly_loop from a given vctrl with the pump at rest and enabled, or from preset when
    preset_until is set, with the pump enabled 0.4 ns after the first reference edge. That
    edge releases the divider. The guard is armed only when starting in lock, as the
    controller does in LOCKED."""
    vdd = cfg["vdd"]
    in_lock = preset_until is None
    guard = vdd if in_lock else 0
    rest = pump_operating_point(cfg, vstart, code, enabled=in_lock)
    held = held_sources({f"xloop.{name}": value for name, value in rest.items()})
    sources = {"vdd": vdd, "enable": vdd, "guard": guard, "preset": 0 if in_lock else vdd,
               "pump_en": vdd if in_lock else 0, "restart": vdd, "refs": 0, "ref": 0,
               **pfd_idle(vdd, "xloop.")}
    for prefix, value, width in (("b", band, 4), ("n", n, 5), ("icp", code, 5)):
        sources.update({f"{prefix}{i}": vdd * b for i, b in enumerate(bits(value, width))})
    release = 0.5e-9
    pump_on = refs[0] + 0.4e-9
    if in_lock:
        preset = "Vpreset preset 0 0"
        pump = f"Vpump pump_en 0 {vdd}"
    else:
        preset = f"Vpreset preset 0 PWL(0 {vdd} {preset_until} {vdd} {preset_until + EDGE} 0)"
        pump = f"Vpump pump_en 0 PWL(0 0 {pump_on} 0 {pump_on + EDGE} {vdd})"
    body = f"""
.include {ROOT / 'ip' / 'peafly_loop.spice'}
Vdd vdd 0 {{vdd}}
Vref refs 0 PWL({ref_pwl(refs, vdd, stop)})
Rref refs ref 200
Xloop vdd 0 enable ref pump_en preset guard restart {' '.join(f'b{i}' for i in range(4))}
+ {' '.join(f'n{i}' for i in range(5))} {' '.join(f'icp{i}' for i in range(5))} vctrl fb ctlclk peafly_loop
Venable enable 0 {vdd}
Vguard guard 0 {guard}
{preset}
Vrestart restart 0 PWL(0 {vdd} {release} {vdd} {release + EDGE} 0)
{pump}
{logic_sources([f'b{i}' for i in range(4)], bits(band, 4), vdd)}
{logic_sources([f'n{i}' for i in range(5)], bits(n, 5), vdd)}
{logic_sources([f'icp{i}' for i in range(5)], bits(code, 5), vdd)}
* start the bias and pump at rest and the ring off balance
.ic v(vctrl)={vstart} v(xloop.xlpf.mid)={vstart} {held}
.ic v(xloop.xvco.ring0)=0 v(xloop.xvco.ring4)={vdd}
.ic {held_sources(sources)}
.option method=trap minbreak=1e-14
.tran 1p {stop:.6e} 0 2p uic
.control
set wr_singlescale
run
wrdata loop.txt v(ref) v(fb) v(vctrl) v(xloop.ph0) v(xloop.xlpf.mid)
{spice.end_marker()}
.endc
"""
    folder = spice.run(name, "Loop on transistors from lock", body, cfg, stop_time=stop)
    return spice.read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl", "ph0", "mid"])


def transistor_run(cfg, band, n, code, vlock, offset):
    """Ten reference cycles on transistors, started on the settled control voltage."""
    vdd = cfg["vdd"]
    start = 1.0e-9
    # find the first divided edge after the restart with one reference edge
    probe_stop = start + (n + 2) / (n * F_REF)
    probe = transistor_deck(cfg, band, n, code, vlock, np.array([start]), probe_stop, "probe")
    fb = measure.crossings(probe["time"], probe["fb"], vdd / 2, "rise")
    fb = fb[fb > start]
    if fb.size == 0:
        raise measure.MeasureError("no divided edge after the restart")
    # place the compared reference edges on the divided edges, less the settled offset
    compared = fb[0] - offset + T_REF * np.arange(TRANSISTOR_CYCLES + 1)
    refs = np.concatenate([[start], compared])
    stop = refs[-1] + T_REF / 2
    wave = transistor_deck(cfg, band, n, code, vlock, refs, stop, "transistors")
    return wave, refs


def main():
    cfg = spice.corner()
    vdd = cfg["vdd"]
    n = RATIO[cfg["name"]]
    target = n * F_REF
    progress(f"corner {cfg['name']}: N = {n}, target {target/1e9:.3f} GHz")

    band, _ = vco_char.find_vctrl(cfg, target, cfg["dir"] / "find")
    coef = fit_oscillator(cfg, band, cfg["dir"] / "fit")
    vset = vco_char.vset_voltage(cfg)
    vlock = lock_voltage(coef, target, vdd)
    kvco = abs(np.polyval(np.polyder(coef[::-1]), vlock))
    icp = linear.icp_for_bandwidth(kvco, n, 10e6)
    code = int(np.clip(round(icp / 2.5e-6), 1, 31))
    plan = linear.Loop(code * 2.5e-6, kvco, n, 17.5e3 * cfg["res_scale"],
                       5.0e-12 * cfg["cap_scale"], 0.17e-12 * cfg["cap_scale"])
    drift = (np.polyval(coef[::-1], vset) - target) / target
    # settled means inside half the lock window, so the last 40 ns hold lock with margin
    settle = linear.settling_time(plan, STEP, drift, window=10e-12)
    duration = settle + 40e-9
    progress(f"band {band}, vset {vset:.3f} V, lock at {vlock:.3f} V, Kvco {kvco/1e9:.2f} GHz/V, "
             f"code {code}, bandwidth {linear.bandwidth(plan)/1e6:.1f} MHz, "
             f"settling {settle*1e9:.0f} ns, run {duration*1e9:.0f} ns")

    errors, vsettled, _ = settling_run(cfg, band, n, code, coef, vset, duration)
    settled = measure.locked_cycles(errors)
    offset = float(np.mean(errors[-4:]))
    progress(f"settling run: {settled} locked edges at the end, offset {offset*1e12:.1f} ps, "
             f"vctrl {vsettled:.4f} V")

    wave, refs = transistor_run(cfg, band, n, code, vsettled, offset)
    t = wave["time"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    ph0 = measure.crossings(t, wave["ph0"], vdd / 2, "rise")
    compared = ref[1:]
    tran_errors = measure.phase_errors(compared, fb)
    fb_used = fb[(fb > compared[0] - T_REF / 2)]
    count_errors = 0
    for a, b in zip(fb_used, fb_used[1:]):
        cycles = np.count_nonzero((ph0 > a) & (ph0 <= b))
        count_errors += int(cycles != n)
    # charge into the filter from half a period before each compared edge to half after it
    begin, end = compared - T_REF / 2, np.minimum(compared + T_REF / 2, t[-1])
    steps = sum(c * (np.interp(end, t, wave[node]) - np.interp(begin, t, wave[node]))
                for c, node in ((linear.Loop.c1, "mid"), (linear.Loop.c2, "vctrl")))
    sign_ok, judged = measure.correction_sign(tran_errors, steps)
    sign_ok = int(sign_ok)
    tran_locked = measure.locked_cycles(tran_errors)
    steady = ph0[ph0 > compared[0]]
    spur = measure.spur_dbc(steady, F_REF)
    progress(f"transistor run: errors {np.round(tran_errors*1e12, 1).tolist()} ps, "
             f"count errors {count_errors}, filter step against the error in all {judged} "
             f"cycles above 5 ps: {bool(sign_ok)}")

    locked = settled if (count_errors == 0 and sign_ok) else 0
    figure("locked_cycles", locked)
    figure("settle_locked_cycles", settled)
    figure("tran_locked_cycles", tran_locked)
    figure("tran_count_errors", count_errors)
    figure("tran_sign_ok", sign_ok)
    figure("spur_dbc", spur)
    figure("band", band)
    figure("icp_code", code)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
