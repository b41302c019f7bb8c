# Block measurements for the model

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cp as cp_bench                      # noqa: E402
from benches import div as div_bench                    # noqa: E402
from peafly import cp_measure, div_measure, spice, vco_char   # noqa: E402
from peafly.measure import MeasureError, crossings      # noqa: E402

SOURCE_OHMS = 200
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$", re.I)


# Loop filter values

def spice_value(text, params):
    """Value of a SPICE element field: a number with a suffix, or {a*b*...} of numbers and
    corner parameters."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    value = 1.0
    for factor in body.split("*"):
        factor = factor.strip().lower()
        if factor in params:
            value *= params[factor]
            continue
        match = NUMBER.match(factor)
        if not match:
            raise MeasureError(f"cannot read the element value {text!r}")
        value *= float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return value


def filter_values(netlist_text, params):
    """R, C1 and C2 of the lpf subcircuit: R from vctrl to the zero node, C1 on that node,
    C2 on vctrl, each with the wire loads on its node."""
    match = re.search(r"^\.subckt\s+lpf\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", netlist_text,
                      re.M | re.I | re.S)
    if not match:
        raise MeasureError("no lpf subcircuit in the netlist")
    vctrl, vss, body = match.group(1).lower(), match.group(2).lower(), match.group(3)
    resistors, capacitors = [], []
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        kind = fields[0][0].lower()
        if kind not in "rc" or len(fields) < 4:
            raise MeasureError(f"unexpected line in lpf: {line}")
        item = (fields[1].lower(), fields[2].lower(), spice_value(fields[3], params))
        (resistors if kind == "r" else capacitors).append(item)
    series = [r for r in resistors if vctrl in r[:2]]
    if len(resistors) != 1 or len(series) != 1:
        raise MeasureError("lpf must hold one resistor from vctrl")
    zero = series[0][1] if series[0][0] == vctrl else series[0][0]

    def on(node):
        caps = [c[2] for c in capacitors if {c[0], c[1]} == {node, vss}]
        if not caps:
            raise MeasureError(f"no capacitor from {node} to {vss} in lpf")
        return sum(caps)

    if any({c[0], c[1]} not in ({zero, vss}, {vctrl, vss}) for c in capacitors):
        raise MeasureError("lpf holds a capacitor that is not to ground")
    return series[0][2], on(zero), on(vctrl)


def corner_filter(cfg):
    text = Path(cfg["netlist"]).read_text(errors="replace")
    params = {"res_scale": cfg["res_scale"], "cap_scale": cfg["cap_scale"],
              "wire_cap": cfg["wire_cap"]}
    return filter_values(text, params)


# Oscillator

def oscillator(cfg, bands, vctrls, name, hold=vco_char.HOLD_TIME, settle=vco_char.SETTLE_TIME):
    """Frequencies at (band, vctrl) pairs, in one transient from a supply ramp; hold and
    settle are each one time or a list of one a point."""
    spice.progress(f"vco: {len(bands)} points in {name}")
    return vco_char.run_steps(cfg, list(bands), [float(v) for v in vctrls], Path(cfg["dir"]) / name,
                              hold=hold, settle=settle)


# Pump

def pump_idle(cfg):
    """vset from the pump's own preset, and the leakage into vctrl with the pump off."""
    vset, leak, _ = cp_bench.run_idle(cfg)
    spice.progress(f"pump preset {vset:.4f} V, leakage {leak * 1e9:.3f} nA")
    return vset, leak


def pump_currents(cfg, code):
    """UP and DN currents against vctrl at one code, as lists over the bench's levels."""
    table = cp_bench.run_static(cfg, code)
    levels = sorted(table)
    up = [table[v]["up"] for v in levels]
    dn = [table[v]["dn"] for v in levels]
    return levels, up, dn


# PFD and pump charge

CHARGE_ERRORS = (-60e-12, -30e-12, -15e-12, 0.0, 15e-12, 30e-12, 60e-12)
CHARGE_SPACING = 1.5e-9
CHARGE_FIRST = 0.6e-9
LONE_GAP = 1.2e-9


def charge_edges(errors=CHARGE_ERRORS):
    """Rising edges of ref and fb, one comparison every CHARGE_SPACING with fb late by each
    error, then a lone ref edge that the guard must end."""
    ref = [CHARGE_FIRST + k * CHARGE_SPACING for k in range(len(errors) + 1)]
    fb = [r + e for r, e in zip(ref, errors)] + [ref[-1] + LONE_GAP]
    return ref, fb


def charge_deck(cfg, code, seed_nodes):
    vdd = cfg["vdd"]
    ref, fb = charge_edges()
    stop = fb[-1] + 0.6e-9
    drivers, _ = cp_bench.pfd_parts(vdd)
    drivers = re.sub(r"^Vrefs .*$", f"Vrefs refs 0 {cp_bench.pulse_train(ref, vdd)}", drivers, flags=re.M)
    drivers = re.sub(r"^Vfbs .*$", f"Vfbs fbs 0 {cp_bench.pulse_train(fb, vdd)}", drivers, flags=re.M)
    # Merge breakpoints closer than 10 fs. Without it the run stopped on a collapsed time
    # step at the first edge after 16.4 ns, whatever the edge pattern.
    body = f"""
{cp_bench.SHUNTED} minbreak=1e-14
Vdd vdd 0 {{vdd}}
{drivers}{pump_lines(code, vdd)}{seed_nodes}
.ic v(xp.ru)={vdd} v(xp.fu)={vdd}
.tran 1p {stop:.9e} 0 2p
.control
run
{spice.end_marker()}
set wr_singlescale
wrdata charge.txt v(ref) v(fb) v(up) v(dn) v(vctrl) v(xl.mid)
.endc
"""
    return body, stop, ref, fb


def pump_lines(code, vdd):
    pins = " ".join(f"icp{k}" for k in range(5))
    drivers = "".join(f"Vicp{k} icp{k}_source 0 {vdd * ((code >> k) & 1)}\n"
                      f"Ricp{k} icp{k}_source icp{k} {SOURCE_OHMS}\n" for k in range(5))
    return f"""Vpre preset_source 0 pwl(0 {vdd} 0.3n {vdd} 0.315n 0)
Rpre preset_source preset {SOURCE_OHMS}
Vhi hi_source 0 {vdd}
Rhi hi_source hi {SOURCE_OHMS}
{drivers}Xb vdd 0 hi vbn vbp bias
Xc vdd 0 up upb dn dnb hi {pins} preset vbn vbp vctrl cp
Xl vctrl 0 lpf
"""


def seed(cfg, code):
    """Nodeset from the DC solutions of the pump and of the PFD alone, as the cp bench does."""
    vdd = cfg["vdd"]
    idle = f"Vu up 0 0\nVub upb 0 {vdd}\nVd dn 0 0\nVdb dnb 0 {vdd}\n"
    # The solves need the shunts of the cp bench's static decks at ff -40 C.
    pump = cp_bench.operating_point(
        cfg, "charge_op_pump", cp_bench.SHUNTED + "\nVdd vdd 0 {vdd}\n" + pump_lines(code, vdd) + idle
        + cp_bench.PUMP_NODESET.format(v=0.33) + " v(vctrl)=0.33\n", "vctrl")
    for node in list(pump):
        if node in ("vdd", "up", "upb", "dn", "dnb") or node.startswith(("hi", "icp", "preset")):
            pump.pop(node, None)
    drivers, _ = cp_bench.pfd_parts(vdd)
    loads = "".join(f"Cl{n} {n} 0 2f\n" for n in ("up", "upb", "dn", "dnb"))
    alone = cp_bench.operating_point(cfg, "charge_op_pfd", cp_bench.OPTIONS + "\nVdd vdd 0 {vdd}\n"
                                     + drivers + loads + ".nodeset "
                                     + cp_bench.pfd_state_nodeset(vdd) + "\n", "xp.ru")
    alone.pop("vdd", None)
    pump.update(alone)
    return ".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in pump.items()) + "\n"


def comparison_charges(t, vctrl, mid, ref, fb, c1, c2, spacing=CHARGE_SPACING):
    """Charge into the filter across each comparison, from the shared charge of C1 and C2
    a tenth of a spacing before the earlier edge to six tenths after it."""
    t = np.asarray(t, dtype=float)
    charges = []
    for r, f in zip(ref, fb):
        begin = min(r, f) - 0.1 * spacing
        end = min(r, f) + 0.6 * spacing
        if begin < t[0] or end > t[-1]:
            raise MeasureError("comparison window outside the run")
        total = [c1 * np.interp(x, t, mid) + c2 * np.interp(x, t, vctrl) for x in (begin, end)]
        charges.append(total[1] - total[0])
    return np.array(charges)


def pump_charge(cfg, code, c1, c2):
    """Charge against phase error at the PFD inputs, the reset pulse and the guard time."""
    vdd = cfg["vdd"]
    spice.progress(f"pfd and pump: charge against error at code {code}")
    body, stop, _, _ = charge_deck(cfg, code, seed(cfg, code))
    folder = spice.run("charge", "PFD and pump charge against phase error", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "charge.txt", ["ref", "fb", "up", "dn", "vctrl", "mid"])
    t = wave["time"]
    level = 0.5 * vdd
    ref = crossings(t, wave["ref"], level, "rise")
    fb = crossings(t, wave["fb"], level, "rise")
    count = len(CHARGE_ERRORS)
    if ref.size != count + 1 or fb.size != count + 1:
        raise MeasureError(f"{ref.size} ref and {fb.size} fb edges at the PFD, expected {count + 1}")
    errors = fb[:count] - ref[:count]
    charges = comparison_charges(t, wave["vctrl"], wave["mid"], ref[:count], fb[:count], c1, c2)
    widths = cp_measure.overlaps(t, wave["up"], wave["dn"], level, after=0.4e-9)
    if len(widths) != count:
        raise MeasureError(f"{len(widths)} UP and DN overlaps, expected {count}")
    guard = cp_measure.lone_pulse(t, wave["up"], level, after=ref[-1] - 0.1e-9)
    if guard > LONE_GAP - 0.1e-9:
        raise MeasureError("the guard did not end the lone UP pulse")
    order = np.argsort(errors)
    vctrl = float(np.interp(ref[0] - 0.1e-9, t, wave["vctrl"]))
    return errors[order], charges[order], float(np.mean(widths)), guard, vctrl


# Divider

DIVIDER_GHZ = 4.0
DIVIDER_RATIO = 8
DIVIDER_OFFSETS = (0.3, 0.8)
DIVIDER_PERIODS = 2
# The restarted divider stalls ngspice now and then at ff with a step of a thirtieth of the
# period, so a stalled run is repeated once at the divider bench's finer step.
DIVIDER_STEPS = (1 / (DIVIDER_GHZ * 1e9) / div_bench.STEPS_PER_CYCLE, div_bench.LOCK_STEPS[-1])


def divider_run(cfg, freq, releases):
    """Waves and plan of the restart run, run again at the finer step if it stalls."""
    return div_bench.rerun_on_stall(cfg, "divider", DIVIDER_STEPS, lambda step: div_bench.simulate(
        cfg, "divider", freq, releases, DIVIDER_PERIODS, step))


def divider(cfg):
    """Delay from the clocking phase to fb, from dv0 to ctlclk, fb's high time in VCO cycles
    and the worst restart error, from restarts of the divider at 4 GHz that each count two
    more periods."""
    vdd = cfg["vdd"]
    freq = DIVIDER_GHZ * 1e9
    releases = [(DIVIDER_RATIO, offset) for offset in DIVIDER_OFFSETS]
    wave, plan = divider_run(cfg, freq, releases)

    # count check, delay and restart error of each release, high time of each whole fb pulse
    t = wave["time"]
    level = vdd / 2
    phases = [crossings(t, wave[f"dv{k}"], level, "rise") for k in range(8)]
    period = float(np.mean(np.diff(phases[0][phases[0] > 1e-9])))
    rises = crossings(t, wave["fb"], level, "rise")
    falls = crossings(t, wave["fb"], level, "fall")
    ref = crossings(t, wave["ref"], level, "rise")
    delays, errors, highs = [], [], []
    for item in plan:
        reference = item["ratio"] * period
        edges = div_measure.window(rises, item["release"] + reference / 2, item["end"])
        if div_measure.count_errors(edges, period, item["ratio"], DIVIDER_PERIODS):
            raise MeasureError("the divider miscounted in its restart run")
        index = np.searchsorted(t, edges[-1])
        phase = div_measure.selected_phase([wave[f"s{k}"][index] for k in range(4)], vdd)
        delay = div_measure.fixed_delay(edges[-1], phases[phase], period)
        ref_next = div_measure.window(ref, item["release"] + reference / 2, item["end"])[0]
        errors.append(div_measure.restart_error(edges[0], ref_next, delay))
        delays.append(delay)
        highs += [falls[falls > e][0] - e for e in edges[:-1]]
    if not highs:
        raise MeasureError("no whole fb pulse in the restart run")

    # The divide-by-32 runs free, so only its delay within a VCO cycle matters.
    dv0 = phases[0]
    ctl = crossings(t, wave["ctlclk"], level, "rise")
    ctl = ctl[ctl > dv0[0] + period]
    if ctl.size == 0:
        raise MeasureError("no ctlclk edge")
    ctl_delay = float(np.mean([c - dv0[dv0 < c][-1] for c in ctl]))
    delay, high = float(np.mean(delays)), float(np.median(highs) / period)
    spice.progress(f"divider: fb {delay * 1e12:.1f} ps after its phase, high for {high:.2f} cycles, "
                   f"ctlclk {ctl_delay * 1e12:.1f} ps after dv0, restart error up to "
                   f"{max(errors) * 1e12:.1f} ps")
    return delay, ctl_delay, high, max(errors)
