# Closed-loop bench

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cp import PFD_IDLE_HIGH, PFD_IDLE_LOW, SOURCE_OHMS, run_static   # noqa: E402
from model import loop as linear                      # noqa: E402
from peafly import cp_measure, measure, spice, vco_char   # noqa: E402
from peafly.spice import figure, progress              # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = {"tt": 12, "ss": 16, "ff": 8}
STEP = 100e-12          # phase error at the start of the settling run
TRANSISTOR_CYCLES = 10
EDGE = 15e-12
BANDWIDTH = 10e6
LOCK_WINDOW = 20e-12
LOCK_EDGES = 3          # last transistor edges that must lie inside the lock window

# The transistor run's reference moves this much later at this compared edge, after three
# cycles at the settled offset. The step stays inside the shortest guard time (112 ps at ff
# with the reset pulse), so the guard never cuts the pump's answer to it.
PHASE_STEP = 55e-12
PHASE_STEP_EDGE = 3

# Narrow-pulse gain: fb against ref offsets, two cycles at each, the second one measured
PULSE_OFFSETS = (-60e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12)
PULSE_PERIOD = 1e-9

# Local oscillator fit, in volts from the measured lock point
FIT_OFFSETS = (-0.06, -0.03, -0.01, 0.0, 0.01, 0.03, 0.06)
PROBE_TIME = 2.5e-9     # from the start edge, enough for 1.5 ns of ring after its kick

# Largest time steps, tried in order. The transistor decks take 4 ps first (62 steps a ring
# cycle at 4 GHz), and the start probes and the transistor run always take the same step, so a
# step's small effect on the ring frequency is in the probes too.
TRANSISTOR_STEPS = (4e-12, 3e-12, 2e-12, 1.5e-12)
SETTLE_STEPS = (5e-12, 4e-12, 3e-12, 2e-12)

# Skip the largest steps at ff, where every run at them so far stopped on a collapsed step
FIRST_STEPS = {"ff": {"transistor": 3e-12, "settle": 4e-12}}
START = 1.0e-9
RELEASE = 0.5e-9

# Start state: the ring's start from ring_start takes about 2000 points in its first 0.45 ns,
# a third to a half of a short deck's cost, so one deck runs it and saves every node there,
# and the probes and the transistor run start from that state.
STATE_TIME = 0.45e-9
STATE_SAVED = 10e-12
STATE_START = START - STATE_TIME

# The ring supply runs near 0.75 vdd in lock (0.55 V at ff)
RING_SUPPLY = 0.75

# A start that lowers vctrl by v and raises C1 by v C2/C1 keeps the filter's charge
C2_OVER_C1 = 0.17 / 5.0


def with_fallback(run, steps, logs):
    """Run at the first largest time step, and at the next one whenever ngspice stops on a
    collapsed time step, which one of the logs shows. A collapsed run's log is kept beside
    it under the step's name."""
    for step, smaller in zip(steps, steps[1:]):
        try:
            return run(step)
        except spice.SimulationError as error:
            collapsed = [log for log in logs if log.exists()
                         and "timestep too small" in log.read_text(errors="replace").lower()]
            if not collapsed:
                raise
            for log in collapsed:
                log.replace(log.with_name(f"collapsed_{step*1e12:g}ps.log"))
            progress(f"{error} on a collapsed time step, repeating with "
                     f"{smaller*1e12:g} ps steps")
    return run(steps[-1])


def steps_from(cfg, run, steps):
    """The time steps to try at this corner, from its first step on."""
    first = FIRST_STEPS.get(cfg["name"], {}).get(run, steps[0])
    return tuple(step for step in steps if step <= first)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def driven(node, wave):
    """A logic input driven through the source impedance of a gate."""
    return f"V{node} {node}_src 0 {wave}\nR{node} {node}_src {node} {SOURCE_OHMS}"


def logic_sources(names, values, vdd):
    return "\n".join(driven(n, vdd if v else 0) for n, v in zip(names, values))


def driven_levels(levels):
    """Initial levels of driven logic inputs and of the sources behind them."""
    out = dict(levels)
    out.update({f"{node}_src": value for node, value in levels.items()})
    return out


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


def ring_start(vdd):
    """A running ring's levels, with rings 0 to 3 low, rings 4 to 7 at the ring supply and
    each phase buffer following its node.

    An empty ring supply under nodes at vdd took ring4 to 1.08 V in the first step."""
    supply = RING_SUPPLY * vdd
    levels = {"xloop.xvco.vring": supply}
    for k in range(8):
        high = k >= 4
        levels[f"xloop.xvco.ring{k}"] = supply if high else 0
        levels[f"xloop.ph{k}"] = vdd if high else 0
        levels[f"xloop.dv{k}"] = vdd if high else 0
    return levels


def start_corners(level, until=0.45e-9):
    """PWL corners every picosecond from time zero, at a fixed level.

    They hold ngspice to 1 ps steps through the start from uic. With larger steps it
    stopped on a collapsed time step within 0.4 ns in some transistor decks (0.29 ns with
    2 and 3 ps steps at ff, 0.37 ns with 4 ps at tt), and every such deck ran through with
    the corners."""
    return " ".join(f"{k * 1e-12:.3e} {level}" for k in range(int(round(until / 1e-12)) + 1))


def ref_pwl(edges, vdd, stop):
    """Reference clock with 50 % duty and real edges at the given rising times."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + EDGE, 0.0)]
    if stop > points[-1][0]:
        points.append((stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def fit_oscillator(cfg, band, folder, around=None, also=None):
    """Cubic fit of f(vctrl) from transistor runs at this corner, over the control window, or
    close around a lock point and moved to pass exactly through the point measured there.
    also adds a control voltage that the fit must cover, such as vset."""
    low, high = vco_char.window(cfg)
    if around is None:
        vctrls = np.linspace(low, high, 6)
    else:
        vctrls = np.clip(around + np.array(FIT_OFFSETS), low, high)
    if also is not None and not vctrls.min() <= also <= vctrls.max():
        vctrls = np.append(vctrls, also)
    freqs = np.array(vco_char.measure(cfg, band, list(vctrls), folder))
    coef = np.polyfit(vctrls, freqs, 3)[::-1]
    worst = np.max(np.abs(np.polyval(coef[::-1], vctrls) - freqs) / freqs)
    if around is not None:
        anchor = int(np.argmin(np.abs(vctrls - around)))
        coef[0] += freqs[anchor] - np.polyval(coef[::-1], vctrls[anchor])
    progress(f"band {band} fit from {vctrls.min():.3f} to {vctrls.max():.3f} V: "
             f"f = {freqs.min()/1e9:.4f} to {freqs.max()/1e9:.4f} GHz, "
             f"worst residue {worst*100:.3f} %")
    return coef


def lock_voltage(coef, target, vdd, near=None):
    """Control voltage where the fit gives target, the root nearest near (default mid-supply)."""
    near = vdd / 2 if near is None else near
    roots = np.roots(np.subtract(coef[::-1], [0, 0, 0, target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= vdd]
    if not real:
        raise measure.MeasureError(f"band does not reach {target/1e9:.3f} GHz")
    return min(real, key=lambda v: abs(v - near))


def settling_run(cfg, n, code, coef, vset, duration, rest, max_step):
    """Transistor PFD, pump, filter and bias with the behavioural oscillator and divider,
    started from preset on vset with the pump at rest and the divided clock STEP late at the
    first compared edge. The preset ends, and the pump is enabled, half a nanosecond before
    that edge."""
    vdd = cfg["vdd"]
    target = n * F_REF
    # put the first compared edges before half a reference period, so fb starts low
    first = 1.5e-9
    release = first - 0.5e-9
    phase0 = n - np.polyval(coef[::-1], vset) * (first + STEP)
    cycles = int(duration / T_REF) + 1
    stop = first + cycles * T_REF + T_REF / 4
    held = held_sources(rest)
    logic = {"enable": vdd, "guard": 0, "preset": vdd, "pump_en": 0, "ref": 0}
    logic.update({f"icp{i}": vdd * b for i, b in enumerate(bits(code, 5))})
    sources = {"vdd": vdd, "fb": 0, **driven_levels(logic), **pfd_idle(vdd, "")}
    clock = f"PULSE(0 {vdd} {first:.6e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})"
    body = f"""
.include {ROOT / 'benches' / 'behavioural.spice'}
Vdd vdd 0 {{vdd}}
{driven("ref", clock)}
Xbias vdd 0 enable vbn vbp bias
Xpfd vdd 0 ref fb guard up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb pump_en {' '.join(f'icp{i}' for i in range(5))} preset vbn vbp vctrl cp
Xlpf vctrl 0 lpf
Xosc vdd 0 vctrl fb vco_div_model fnom={target} f0={coef[0]} f1={coef[1]} f2={coef[2]} f3={coef[3]} ratio={n} phase0={phase0}
Cfb fb 0 0.5f
{driven("enable", vdd)}
{driven("guard", 0)}
{driven("preset", f"PWL(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)")}
{driven("pump_en", f"PWL(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})")}
{logic_sources([f'icp{i}' for i in range(5)], bits(code, 5), vdd)}
* start the bias and pump at rest in preset, as the controller leaves them
.ic v(xosc.excess)={phase0} v(vctrl)={vset} v(xlpf.mid)={vset} {held}
.ic {held_sources(sources)}
.option method=trap minbreak=1e-14
.tran 1p {stop:.6e} 0 {max_step:.3g} uic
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
    errors = measure.phase_errors(ref, fb)
    tail = wave["time"] > stop - 4 * T_REF
    return errors, float(np.mean(wave["vctrl"][tail])), wave


def pump_deck(cfg, vctrl, code, enabled, control):
    """Bias and pump from a supply ramp, with vctrl held, or left on C2 alone when vctrl is
    None so that the preset sets it."""
    vdd = cfg["vdd"]
    ramp = f"PWL(0 0 1n {vdd})"
    load = "Cctrl vctrl 0 {0.17p*cap_scale}" if vctrl is None else f"Vctrl vctrl 0 {vctrl}"
    return "\n".join([
        ".option itl1=500 rshunt=1e10",
        f"Vdd vdd 0 {ramp}",
        "Xbias vdd 0 enable vbn vbp bias",
        f"Xcp vdd 0 up upb dn dnb pump_en {' '.join(f'icp{i}' for i in range(5))} preset vbn vbp vctrl cp",
        load,
        driven("up", 0), driven("upb", ramp), driven("dn", 0), driven("dnb", ramp),
        driven("enable", ramp),
        driven("pump_en", f"PWL(0 0 1n {vdd if enabled else 0})"),
        driven("preset", f"PWL(0 0 1n {0 if enabled else vdd})"),
        logic_sources([f"icp{i}" for i in range(5)], bits(code, 5), vdd),
        control, ""])


def pump_operating_point(cfg, vctrl, code, enabled=True, name="pump"):
    """Node voltages of the bias and pump at rest, to start the loop decks.

    The bias and the pump's replica loop take 13 to 39 ns to start from a supply ramp, far
    longer than the transistor runs, so those runs start from the state that a 250 ns
    start-up of the bias and pump alone reaches. A DC solve is not used, because the bias
    and the replica loop have more than one DC solution. With vctrl None the preset sets
    vctrl, and its level is returned with the rest."""
    names = pump_deck(cfg, vctrl, code, enabled, ".control\nop\nprint all\n.endc")
    folder = spice.run(f"{name}_nodes", "Pump nodes", names, cfg)
    text = (folder / "ngspice.log").read_text()
    wanted = ("vbn", "vbp", "vctrl") if vctrl is None else ("vbn", "vbp")
    nodes = [n for n, _ in re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", text, re.M)
             if n.startswith(("xbias.", "xcp.")) or n in wanted]
    if "vbn" not in nodes or "xcp.dump" not in nodes or (vctrl is None and "vctrl" not in nodes):
        raise measure.MeasureError("pump nodes not found in the log")
    stop = 250e-9
    control = (".option method=trap\n.tran 10p 250n 0 50p\n.control\nset wr_singlescale\nrun\n"
               f"wrdata rest.txt {' '.join(f'v({n})' for n in nodes)}\n{spice.end_marker()}\n.endc")
    folder = spice.run(f"{name}_rest", "Pump at rest", pump_deck(cfg, vctrl, code, enabled, control),
                       cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "rest.txt", nodes)
    if vctrl is None:
        drift = wave["vctrl"][-1] - np.interp(stop - 50e-9, wave["time"], wave["vctrl"])
        if abs(drift) > 1e-3:
            raise measure.MeasureError(f"preset still moves vctrl by {drift*1e3:.2f} mV "
                                       "in the last 50 ns")
    return {n: float(wave[n][-1]) for n in nodes}


def preset_voltage(cfg):
    """vset, the level that the pump's own preset gives vctrl, and the pump's rest state in
    preset. Every leg is off while the pump is disabled, so the state holds for any code."""
    rest = pump_operating_point(cfg, None, 1, enabled=False, name="pump_preset")
    vset = rest.pop("vctrl")
    low, high = vco_char.window(cfg)
    if not low <= vset <= high:
        raise measure.MeasureError(f"preset gives {vset:.3f} V, outside the control window")
    return vset, rest


def filter_values(cfg):
    """R, C1 and C2 of the loop filter netlist at this corner, from its impedance."""
    body = """
Iin 0 vctrl AC 1
Xlpf vctrl 0 lpf
.ac dec 5 1e4 1e10
.control
run
set wr_singlescale
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata z.txt zr zi
.endc
"""
    folder = spice.run("filter", "Loop filter impedance", body, cfg)
    wave = spice.read_wrdata(folder / "z.txt", ["zr", "zi"])
    return cp_measure.filter_values(wave["time"], wave["zr"] + 1j * wave["zi"])


def pulse_edges(vdd, rises, stop):
    """A clock through a gate's source impedance, high for 0.4 ns from each rise."""
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + EDGE, vdd), (t + 0.4e-9, vdd), (t + 0.4e-9 + EDGE, 0.0)]
    points.append((stop, 0.0))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def narrow_pulse_run(cfg, code, vctrl, rest, max_step=2e-12):
    """Pump gain for small phase errors: the PFD and pump, with vctrl held, answer fb edges
    at each of PULSE_OFFSETS from the reference, two cycles each, and the charge of the
    second is measured. Returns (gain in A, offset in s of zero charge)."""
    vdd = cfg["vdd"]
    first = 1.0e-9
    refs = first + PULSE_PERIOD * np.arange(2 * len(PULSE_OFFSETS))
    offsets = np.repeat(PULSE_OFFSETS, 2)
    stop = refs[-1] + PULSE_PERIOD - 0.2e-9
    logic = {"enable": vdd, "guard": vdd, "preset": 0, "pump_en": vdd, "ref": 0, "fb": 0}
    logic.update({f"icp{i}": vdd * b for i, b in enumerate(bits(code, 5))})
    sources = {"vdd": vdd, **driven_levels(logic), **pfd_idle(vdd, "")}
    body = f"""
Vdd vdd 0 {{vdd}}
{driven("ref", pulse_edges(vdd, refs, stop))}
{driven("fb", pulse_edges(vdd, refs + offsets, stop))}
Xbias vdd 0 enable vbn vbp bias
Xpfd vdd 0 ref fb guard up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb pump_en {' '.join(f'icp{i}' for i in range(5))} preset vbn vbp vctrl cp
Vctrl vctrl 0 {vctrl:.6g}
{driven("enable", vdd)}
{driven("guard", vdd)}
{driven("preset", 0)}
{driven("pump_en", vdd)}
{logic_sources([f'icp{i}' for i in range(5)], bits(code, 5), vdd)}
.ic {held_sources(rest)}
.ic {held_sources(sources)}
.option method=trap minbreak=1e-14
.tran 1p {stop:.6e} 0 {max_step:.3g} uic
.control
set wr_singlescale
run
wrdata pulses.txt i(vctrl)
{spice.end_marker()}
.endc
"""
    folder = spice.run("pulses", "Pump charge against phase error", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "pulses.txt", ["i"])
    second = refs[1::2]
    windows = [(t - 0.3e-9, t + PULSE_PERIOD - 0.3e-9) for t in second]
    charge = cp_measure.charges(wave["time"], wave["i"], windows)
    progress("narrow pulses: charge " + ", ".join(
        f"{q*1e15:+.3f} fC at {x*1e12:+.0f} ps" for x, q in zip(PULSE_OFFSETS, charge)))
    return cp_measure.pulse_gain(PULSE_OFFSETS, charge)


def transistor_deck(cfg, band, n, code, vstart, refs, stop, name, preset_until=None,
                    rest=None, max_step=2e-12, kick=0.0, state=None, save_state=False):
    """peafly_loop from a given vctrl with the pump at rest, or from preset when preset_until
    is set, with the pump enabled 0.4 ns after the first reference edge. That edge releases
    the divider. The guard is armed only when starting in lock, as the controller does in
    LOCKED. rest is the pump's rest state when it is already known. kick is the jump of
    vctrl against the filter's C1 that the start couples in, which the start takes off.

    state, from a deck run with save_state, holds every node STATE_TIME after the ring's
    start, and a deck started from it runs STATE_TIME earlier on every source. With
    save_state the deck runs to STATE_TIME and returns that state."""
    vdd = cfg["vdd"]
    in_lock = preset_until is None
    guard = vdd if in_lock else 0
    if rest is None and state is None:
        rest = pump_operating_point(cfg, vstart, code, enabled=in_lock)
    logic = {"enable": vdd, "guard": guard, "preset": 0 if in_lock else vdd,
             "pump_en": 0, "restart": vdd, "ref": 0}
    for prefix, value, width in (("b", band, 4), ("n", n, 5), ("icp", code, 5)):
        logic.update({f"{prefix}{i}": vdd * b for i, b in enumerate(bits(value, width))})
    sources = {"vdd": vdd, **driven_levels(logic), **pfd_idle(vdd, "xloop.")}
    filter_start = f"v(vctrl)={vstart - kick:.6g} v(xloop.xlpf.mid)={vstart + kick * C2_OVER_C1:.6g}"
    if state is None:
        release = RELEASE
        restart = f"PWL({start_corners(vdd)} {release} {vdd} {release + EDGE} 0)"
        held = held_sources({f"xloop.{node}": value for node, value in rest.items()})
        start = f"""* start the bias and pump at rest and the ring running
.ic {filter_start} {held}
.ic {held_sources(ring_start(vdd))}
.ic {held_sources(sources)}"""
    else:
        release = RELEASE - STATE_TIME
        restart = f"PWL(0 {vdd} {release} {vdd} {release + EDGE} 0)"
        nodes = {node: value for node, value in state.items()
                 if node not in ("vctrl", "xloop.xlpf.mid")}
        names = sorted(nodes)
        start = "* start every node from the saved state, the filter from vstart\n" + "\n".join(
            [f".ic {filter_start}"]
            + [".ic " + held_sources({k: nodes[k] for k in names[i:i + 40]})
               for i in range(0, len(names), 40)])
    if save_state:
        stop = STATE_TIME
        analysis = f".tran 1p {stop:.6e} {stop - STATE_SAVED:.6e} {max_step:.3g} uic"
        output = "set filetype=ascii\nwrite state.raw"
    else:
        analysis = f".tran 1p {stop:.6e} 0 {max_step:.3g} uic"
        output = ("set wr_singlescale\n"
                  "wrdata loop.txt v(ref) v(fb) v(vctrl) v(xloop.ph0) v(xloop.xlpf.mid)")
    pump_on = refs[0] + 0.4e-9
    # Enable the pump only after the first reference edge, whose lone UP pulse the guard
    # cuts. With the pump on, that pulse put 2 to 3 fC on vctrl, and the loop was still
    # answering it at the phase step.
    pump = driven("pump_en", f"PWL(0 0 {pump_on} 0 {pump_on + EDGE} {vdd})")
    if in_lock:
        preset = driven("preset", 0)
    else:
        preset = driven("preset", f"PWL(0 {vdd} {preset_until} {vdd} {preset_until + EDGE} 0)")
    body = f"""
.include {ROOT / 'ip' / 'peafly_loop.spice'}
Vdd vdd 0 {{vdd}}
{driven("ref", f"PWL({ref_pwl(refs, vdd, stop)})")}
Xloop vdd 0 enable ref pump_en preset guard restart {' '.join(f'b{i}' for i in range(4))}
+ {' '.join(f'n{i}' for i in range(5))} {' '.join(f'icp{i}' for i in range(5))} vctrl fb ctlclk peafly_loop
{driven("enable", vdd)}
{driven("guard", guard)}
{preset}
{driven("restart", restart)}
{pump}
{logic_sources([f'b{i}' for i in range(4)], bits(band, 4), vdd)}
{logic_sources([f'n{i}' for i in range(5)], bits(n, 5), vdd)}
{logic_sources([f'icp{i}' for i in range(5)], bits(code, 5), vdd)}
{start}
.option method=trap minbreak=1e-14
{analysis}
.control
run
{output}
{spice.end_marker()}
.endc
"""
    folder = spice.run(name, "Loop on transistors from lock", body, cfg, stop_time=stop)
    if save_state:
        return read_state(folder / "state.raw")
    return spice.read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl", "ph0", "mid"])


def read_state(path):
    """Node voltages at the last point of an ASCII raw file, by node name. The devices' own
    internal nodes are left out, because ngspice takes no initial condition on them."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"missing state file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ASCII raw file ({error})") from None
    if not tokens or len(tokens) % (count + 1):
        raise measure.MeasureError(f"{path}: {len(tokens)} values for {count} variables")
    try:
        values = [float(x) for x in tokens[-count:]]
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if names[0] != "time" or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: no time column, or a value is not finite")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def start_kick(wave, at=(0.15e-9, 0.25e-9)):
    """Jump of vctrl against the filter's C1 in the first picoseconds of a transistor deck,
    where the ring's start couples charge onto vctrl."""
    t = wave["time"]
    inside = (t >= at[0]) & (t <= at[1])
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("too few points at the start of the deck")
    return float(np.mean(wave["vctrl"][inside] - wave["mid"][inside]))


def probe_result(wave, vdd, start, window=1.5e-9):
    """Ring frequency and mean vctrl over the window before the first divided edge after the
    start edge, or before the end of a run that stops short of it, the filter voltage that
    C1 and C2 share there, the time of that edge (None if there is none) and the delay from
    the start of the reference source's edge to its crossing at the PFD."""
    t = wave["time"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    ref = ref[ref >= start]
    if ref.size == 0:
        raise measure.MeasureError("no reference edge after the start")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    fb = fb[fb > start]
    end = fb[0] if fb.size else t[-1]
    inside = (t >= end - window) & (t <= end)
    freq = measure.frequency(t[inside], wave["ph0"][inside], vdd / 2)
    c1, c2 = linear.Loop.c1, linear.Loop.c2
    shared = (c1 * np.interp(end, t, wave["mid"])
              + c2 * np.interp(end, t, wave["vctrl"])) / (c1 + c2)
    return {"fb": float(fb[0]) if fb.size else None, "freq": freq,
            "vctrl": float(np.mean(wave["vctrl"][inside])), "shared": float(shared),
            "ref_delay": float(ref[0] - start), "kick": start_kick(wave)}


def lock_start(start, probe, target, kvco):
    """Start voltage at which the ring runs at target once C1 and C2 share their charge, by
    one Newton step from a probe with the oscillator gain magnitude kvco in Hz/V."""
    values = [start, probe["vctrl"], probe["freq"], probe["shared"], kvco]
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("probe result holds NaN")
    if not kvco > 0:
        raise measure.MeasureError("oscillator gain must be a positive magnitude")
    wanted = probe["vctrl"] + (probe["freq"] - target) / kvco
    vstart = start + wanted - probe["shared"]
    if abs(vstart - start) > 0.05:
        raise measure.MeasureError(f"lock start {vstart:.4f} V far from the probe at {start:.4f} V")
    return float(vstart)


def reference_edges(first, cycles=TRANSISTOR_CYCLES, step=PHASE_STEP, at=PHASE_STEP_EDGE):
    """Compared reference edges one period apart from first, moved later by step from edge
    at on, so that the divided edges arrive early by step there."""
    edges = first + T_REF * np.arange(cycles + 1)
    edges[at:] += step
    return edges


def count_errors(fb, ph0, compared, n):
    """Divider periods, from the compared edges on, that do not hold exactly n ring cycles."""
    used = fb[fb > compared[0] - T_REF / 2]
    if used.size < 2:
        raise measure.MeasureError("fewer than two divided edges to count between")
    return sum(int(np.count_nonzero((ph0 > a) & (ph0 <= b)) != n) for a, b in zip(used, used[1:]))


def filter_steps(wave, compared):
    """Charge into C1 and C2 from half a period before each compared edge to half after it."""
    t = wave["time"]
    begin, end = compared - T_REF / 2, np.minimum(compared + T_REF / 2, t[-1])
    return sum(c * (np.interp(end, t, wave[node]) - np.interp(begin, t, wave[node]))
               for c, node in ((linear.Loop.c1, "mid"), (linear.Loop.c2, "vctrl")))


def settled_sign(errors, charge_steps, offset):
    """Correction sign judged on each edge's deviation from the settled offset, where the
    pump is balanced, over the edges that deviate by more than the threshold.

    The loop's normal overshoot toward a settled offset of 10 ps or more carries edges past
    zero while the pump still rightly answers the step, so the sign is never judged against
    zero. The offset is the transistor run's own mean before the step: with 0.30 fF of wire
    load the transistor loop balanced about 5 ps below the behavioural settling run."""
    if not np.isfinite(offset):
        raise measure.MeasureError("settled offset is not a number")
    return measure.correction_sign(np.asarray(errors, dtype=float) - offset, charge_steps)


def lock_gate(settled, tran_errors, miscounts, sign_ok, window=LOCK_WINDOW, last=LOCK_EDGES):
    """Locked cycles of the settling run, or 0 unless the transistor run counts right,
    corrects with the right sign and ends with its last edges inside the lock window."""
    errors = np.asarray(tran_errors, dtype=float)
    if errors.size < last:
        raise measure.MeasureError(f"fewer than {last} transistor edges to judge the lock by")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("transistor phase error holds NaN")
    inside = bool(np.all(np.abs(errors[-last:]) <= window))
    return int(settled) if (miscounts == 0 and sign_ok and inside) else 0


def model_response(loop_model, step, times):
    """The model's phase error at the given times after a reference step that makes the
    divided edge early by step, in seconds."""
    times = np.asarray(times, dtype=float)
    grid = np.linspace(0, times[-1], 4001)
    return -np.interp(times, grid, linear.phase_step_error(loop_model, step, grid))


def start_probes(cfg, band, n, code, vfind, kvco, rest, max_step):
    """Start state, start voltage and first divided edge of the transistor loop deck."""
    vdd = cfg["vdd"]
    target = n * F_REF

    # run the ring's start once, for every later deck
    state = transistor_deck(cfg, band, n, code, vfind, np.array([START]), STATE_TIME, "start",
                            rest=rest, max_step=max_step, save_state=True)
    progress(f"start state: {len(state)} nodes at {STATE_TIME*1e9:.2f} ns")

    def probe(name, vstart, stop, kick=0.0):
        wave = transistor_deck(cfg, band, n, code, vstart, np.array([STATE_START]), stop, name,
                               max_step=max_step, kick=kick, state=state)
        result = probe_result(wave, vdd, STATE_START)
        progress(f"{name} from {vstart:.4f} V: {result['freq']/1e9:.4f} GHz at "
                 f"{result['vctrl']:.4f} V, filter {result['shared']:.4f} V, start kick "
                 f"{result['kick']*1e3:+.2f} mV")
        return result

    # The ring in the loop deck runs a little apart from the oscillator bench's ring, so a
    # short probe from the searched voltage sets the start voltage. It also gives the kick
    # that the start couples onto vctrl, which the later decks take off their start.
    first = probe("probe", vfind, STATE_START + PROBE_TIME)
    vstart = lock_start(vfind, first, target, kvco)
    kick = first["kick"]

    # The divider starts on the last phase to rise at or before the start edge, so its first
    # edge jumps by an eighth of a ring period where that choice changes with the start
    # voltage. A probe from the start voltage itself gives the edge exactly, because the
    # transistor run is the same deck up to its first compared edge.
    start = probe("probe_lock", vstart, STATE_START + (n + 2) / (n * F_REF), kick)
    if start["fb"] is None:
        raise measure.MeasureError("no divided edge after the restart")
    progress(f"first divided edge at {start['fb']*1e9:.4f} ns, reference edge "
             f"{start['ref_delay']*1e12:.1f} ps ahead of its crossing")
    return {"step": max_step, "vstart": vstart, "fb": start["fb"],
            "ref_delay": start["ref_delay"], "kick": kick, "state": state}


def transistor_run(cfg, band, n, code, start, offset):
    """The transistor run from lock at the settled offset, with the reference step."""
    compared = reference_edges(start["fb"] - start["ref_delay"] - offset)
    refs = np.concatenate([[STATE_START], compared])
    stop = refs[-1] + 0.5e-9
    return transistor_deck(cfg, band, n, code, start["vstart"], refs, stop, "transistors",
                           max_step=start["step"], kick=start["kick"], state=start["state"])


def main():
    cfg = spice.corner()
    vdd = cfg["vdd"]
    n = RATIO[cfg["name"]]
    target = n * F_REF
    progress(f"corner {cfg['name']}: N = {n}, target {target/1e9:.3f} GHz")

    # search the oscillator beside the preset, pump and filter runs
    def pump_side():
        vset, rest_preset = preset_voltage(cfg)
        progress(f"preset run: vset {vset:.4f} V")
        static = run_static(cfg, 8)
        r, c1, c2 = filter_values(cfg)
        progress(f"filter: R {r/1e3:.2f} kohm, C1 {c1*1e12:.3f} pF, C2 {c2*1e12:.4f} pF")
        return vset, rest_preset, static, (r, c1, c2)

    (band, vfind), (vset, rest_preset, static, (r, c1, c2)) = spice.parallel(
        [lambda: vco_char.find_vctrl(cfg, target, cfg["dir"] / "find"), pump_side])

    # size the pump code from this corner's filter and unit current
    coef = fit_oscillator(cfg, band, cfg["dir"] / "fit", around=vfind, also=vset)
    vlock = lock_voltage(coef, target, vdd, near=vfind)
    kvco = abs(np.polyval(np.polyder(coef[::-1]), vlock))
    unit = cp_measure.current_at(static, vlock) / 8
    wanted = linear.icp_for_bandwidth(kvco, n, BANDWIDTH, r, c1, c2)
    code = int(np.clip(round(wanted / unit), 1, 31))
    drift = (np.polyval(coef[::-1], vset) - target) / target
    progress(f"band {band}, vset {vset:.4f} V ({drift*100:+.2f} %), lock at {vlock:.4f} V (fit) "
             f"and {vfind:.4f} V (search), Kvco {kvco/1e9:.2f} GHz/V, unit current "
             f"{unit*1e6:.3f} uA, code {code} for {wanted*1e6:.1f} uA")
    rest_lock = pump_operating_point(cfg, vfind, code, name="pump_lock")

    # settling run, sized by the model with the pump's narrow-pulse gain
    def settling():
        gain, zero = narrow_pulse_run(cfg, code, vfind, rest_lock)
        plan = linear.Loop(gain, kvco, n, r, c1, c2)
        settle = linear.settling_time(plan, STEP, drift, window=10e-12)
        duration = settle + 40e-9
        progress(f"narrow pulses: gain {gain*1e6:.2f} uA against {code * unit*1e6:.2f} uA "
                 f"static, zero charge at {zero*1e12:+.1f} ps; model bandwidth "
                 f"{linear.bandwidth(plan)/1e6:.2f} MHz, settling {settle*1e9:.0f} ns, "
                 f"settling run {duration*1e9:.0f} ns")
        settle_log = cfg["dir"] / "settle" / "ngspice.log"
        errors, vsettled, _ = with_fallback(
            lambda step: settling_run(cfg, n, code, coef, vset, duration, rest_preset, step),
            steps_from(cfg, "settle", SETTLE_STEPS), [settle_log])
        return gain, errors, vsettled

    probe_logs = [cfg["dir"] / name / "ngspice.log" for name in ("start", "probe", "probe_lock")]
    transistor_steps = steps_from(cfg, "transistor", TRANSISTOR_STEPS)
    (gain, errors, vsettled), start = spice.parallel(
        [settling, lambda: with_fallback(
            lambda step: start_probes(cfg, band, n, code, vfind, kvco, rest_lock, step),
            transistor_steps, probe_logs)])
    settled = measure.locked_cycles(errors)
    offset = float(np.mean(errors[-4:]))
    progress(f"settling run: {settled} locked edges at the end, offset {offset*1e12:+.1f} ps, "
             f"vctrl {vsettled:.4f} V")

    # transistor run from the settled offset, repeated with its probes on a collapsed step
    logs = probe_logs + [cfg["dir"] / "transistors" / "ngspice.log"]
    remaining = tuple(s for s in transistor_steps if s <= start["step"])

    def from_lock(step):
        begin = start if step == start["step"] else start_probes(cfg, band, n, code, vfind,
                                                                 kvco, rest_lock, step)
        return begin, transistor_run(cfg, band, n, code, begin, offset)

    start, wave = with_fallback(from_lock, remaining, logs)

    t = wave["time"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    ph0 = measure.crossings(t, wave["ph0"], vdd / 2, "rise")
    compared = ref[1:]
    if compared.size != TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError(f"{compared.size} compared reference edges in the "
                                   "transistor run")
    tran_errors = measure.phase_errors(compared, fb)
    miscounts = count_errors(fb, ph0, compared, n)
    steps = filter_steps(wave, compared)
    balanced = float(np.mean(tran_errors[:PHASE_STEP_EDGE]))
    sign_ok, judged = settled_sign(tran_errors[PHASE_STEP_EDGE:], steps[PHASE_STEP_EDGE:],
                                   balanced)
    tran_locked = measure.locked_cycles(tran_errors)
    before_step = ph0[(ph0 > compared[0]) & (ph0 <= compared[PHASE_STEP_EDGE])]
    spur = measure.spur_dbc(before_step, F_REF)
    progress(f"transistor run: errors {np.round(tran_errors*1e12, 1).tolist()} ps, "
             f"filter steps {np.round(steps*1e15, 2).tolist()} fC, count errors {miscounts}, "
             f"filter step against the deviation from the pre-step mean {balanced*1e12:+.1f} ps in "
             f"all {judged} cycles more than 5 ps off it after the {PHASE_STEP*1e12:.0f} ps step: "
             f"{sign_ok}")

    # model against the transistors after the step
    model = linear.Loop(gain, kvco, n, r, c1, c2)
    after = compared[PHASE_STEP_EDGE:] - compared[PHASE_STEP_EDGE]
    response = model_response(model, PHASE_STEP, after)
    agreement = measure.step_agreement(tran_errors, response, PHASE_STEP, PHASE_STEP_EDGE)
    deviation = tran_errors[PHASE_STEP_EDGE:] - np.mean(tran_errors[:PHASE_STEP_EDGE])
    np.savetxt(cfg["dir"] / "agreement.csv",
               np.column_stack([compared[PHASE_STEP_EDGE:], deviation, response]),
               delimiter=",", header="time_s,transistor_s,model_s", comments="")
    progress(f"model with Kvco {kvco/1e9:.3f} GHz/V (oscillator fit), Icp {gain*1e6:.2f} uA "
             f"(narrow pulses), R {r/1e3:.2f} kohm, C1 {c1*1e12:.3f} pF, C2 {c2*1e12:.4f} pF, "
             f"N {n}: response {np.round(response*1e12, 1).tolist()} ps")

    locked = lock_gate(settled, tran_errors, miscounts, sign_ok)
    progress("locked_cycles: settling run, held at 0 unless the transistor run counts right, "
             f"corrects with the right sign and ends with its last {LOCK_EDGES} edges "
             f"inside {LOCK_WINDOW*1e12:.0f} ps")
    progress("agreement_pct: transistor run against the model; spur_dbc: transistor run, "
             "three cycles before the step; tran_*: transistor run; settle_*: settling run")
    figure("locked_cycles", locked)
    figure("settle_locked_cycles", settled)
    figure("settle_offset_ps", offset * 1e12)
    figure("tran_locked_cycles", tran_locked)
    figure("tran_count_errors", miscounts)
    figure("tran_sign_ok", int(sign_ok))
    figure("agreement_pct", agreement * 100)
    figure("spur_dbc", spur)
    figure("vset_v", vset)
    figure("pulse_gain_ua", gain * 1e6)
    figure("kvco_ghz_v", kvco / 1e9)
    figure("band", band)
    figure("icp_code", code)


if __name__ == "__main__":
    spice.bench_main(main, "loop")
