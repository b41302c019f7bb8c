# Charge pump bench

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peafly import cp_measure as cm  # noqa: E402
from peafly import spice  # noqa: E402
from peafly.measure import MeasureError  # noqa: E402

CODES = (1, 8, 31)
LEVELS = 7
EDGE = 15e-12
PHASE = 12e-9
SETTLE = 10e-9
RAMP = 10e-9
TAIL = 1e-9
SAMPLE = 3e-9

# Allow 500 Newton steps for the DC solve. At ff -40 C the default 100 run out, and the gmin
# stepping that follows warns of a singular matrix on the devices' thermal nodes, which the
# run check rejects.
OPTIONS = ".option method=trap itl1=500"

# The static decks also need 10 Gohm from every node to ground (rshunt) to solve at ff -40 C,
# where off devices leave some nodes with almost no conductance. It moves the currents by
# well under 0.1 nA.
SHUNTED = OPTIONS + " rshunt=1e10"

# Starting guesses for the DC solve; the replica loop and the bias have more than one solution
PUMP_NODESET = ".nodeset v(xc.vbnup)=0.29 v(vbn)=0.32 v(vbp)=0.43 v(xc.dump)={v} v(xc.rx)={v}"


SOURCE_OHMS = 200


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def driven(node, wave):
    """A logic input driven through the source impedance of a gate."""
    return f"V{node} {node}_src 0 {wave}\nR{node} {node}_src {node} {SOURCE_OHMS}\n"


def complement(points, vdd):
    return [(t, vdd - v) for t, v in points]


def code_sources(code, vdd):
    return "".join(driven(f"icp{k}", vdd * ((code >> k) & 1)) for k in range(5))


def window_levels(vdd):
    return [0.15 + k * (vdd - 0.3) / (LEVELS - 1) for k in range(LEVELS)]


# Static currents

def static_deck(code, vdd):
    """vctrl steps through the window; at each level UP is held on, then DN."""
    levels = window_levels(vdd)
    vctrl = [(0.0, levels[0])]
    up = [(0.0, 0.0)]
    dn = [(0.0, 0.0)]
    windows = []
    t = SETTLE
    for k, level in enumerate(levels):
        vctrl += [(t, vctrl[-1][1]), (t + 2e-9, level)]
        if k:
            dn += [(t, vdd), (t + EDGE, 0.0)]
        up += [(t, 0.0), (t + EDGE, vdd)]
        windows.append((t + PHASE - SAMPLE, t + PHASE, "up", level))
        t += PHASE
        up += [(t, vdd), (t + EDGE, 0.0)]
        dn += [(t, 0.0), (t + EDGE, vdd)]
        windows.append((t + PHASE - SAMPLE, t + PHASE, "dn", level))
        t += PHASE
    body = f"""
{SHUNTED} trtol=1
Vdd vdd 0 {{vdd}}
{driven("up", pwl(up))}{driven("upb", pwl(complement(up, vdd)))}{driven("dn", pwl(dn))}{driven("dnb", pwl(complement(dn, vdd)))}{code_sources(code, vdd)}{driven("preset", 0)}{driven("en", "{vdd}")}
Vc vctrl 0 {pwl(vctrl)}
Xb vdd 0 en vbn vbp bias
Xc vdd 0 up upb dn dnb en icp0 icp1 icp2 icp3 icp4 preset vbn vbp vctrl cp
{PUMP_NODESET.format(v=levels[0])}
* Keep the step at 200 ps or less: longer steps through the dump-node swing end in a failed time step
.tran 1p {t + TAIL:.9e} 0 200p
.control
run
{spice.end_marker()}
set wr_singlescale
wrdata currents.txt i(vc)
.endc
"""
    return body, t + TAIL, windows


def run_static(cfg, code):
    vdd = cfg["vdd"]
    body, stop, windows = static_deck(code, vdd)
    spice.progress(f"static currents at code {code}")
    folder = spice.run(f"static_code{code}", f"Pump currents at code {code}", body, cfg,
                       stop_time=stop)
    spice.progress(f"code {code} done")
    wave = spice.read_wrdata(folder / "currents.txt", ["i"])
    return cm.pump_currents(wave["time"], wave["i"], windows)


# Idle pump: vset, leakage and bias current

def idle_deck(vdd):
    """The supply ramps from zero, so the bias starts up with both pumps on its lines."""
    middle = 0.5 * vdd
    stop = 100e-9
    body = f"""
{OPTIONS}
Vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
{driven("lo", 0)}{driven("hi", f"pwl(0 0 {RAMP} {{vdd}})")}
Xb vdd 0 hi vbn vbp bias
Xv vdd 0 lo hi lo hi lo hi hi hi hi hi hi vbn vbp vset cp
Xk vdd 0 lo hi lo hi lo hi hi hi hi hi lo vbn vbp vk cp
Vk vk 0 pwl(0 0 {RAMP} {middle})
Vprobe probe 0 0.33
Nprobe probe vbn 0 0 nmos_lvt l=40n nfin=4
.tran 1p {stop} 0 200p
.control
run
{spice.end_marker()}
set wr_singlescale
wrdata idle.txt v(vset) i(vk) i(vprobe)
.endc
"""
    return body, stop


def run_idle(cfg):
    body, stop = idle_deck(cfg["vdd"])
    spice.progress("idle pump: vset, leakage and bias")
    folder = spice.run("idle", "Idle pump", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "idle.txt", ["vset", "ik", "iprobe"])
    t = wave["time"]
    start = stop - 2e-9
    vset = cm.window_mean(t, wave["vset"], start, stop)
    leak = abs(cm.window_mean(t, wave["ik"], start, stop))
    bias = -cm.window_mean(t, wave["iprobe"], start, stop)
    if not 0.1 < vset < cfg["vdd"] - 0.1:
        raise MeasureError(f"vset {vset:.3f} V is outside the window")
    if not 2e-6 < bias < 50e-6:
        raise MeasureError(f"bias reference {bias * 1e6:.3g} uA: the bias did not start")
    return vset, leak, bias


# PFD driving the pump into the filter

REF_EDGES = (0.5e-9, 1.5e-9, 2.5e-9)
FB_EDGES = (0.51e-9, 1.5e-9, 3.5e-9)
PFD_STOP = 4.2e-9
PULSE = 0.4e-9


def pulse_train(rises, vdd):
    points = [(0.0, 0.0)]
    for r in rises:
        points += [(r, 0.0), (r + EDGE, vdd), (r + PULSE, vdd), (r + PULSE + EDGE, 0.0)]
    return pwl(points)


def pfd_parts(vdd):
    drivers = f"""Vrefs refs 0 {pulse_train(REF_EDGES, vdd)}
Vfbs fbs 0 {pulse_train(FB_EDGES, vdd)}
Rref refs refr 200
Rfb fbs fbr 200
Nr1 refi refr vdd vdd pmos_lvt l=20n nfin=2
Nr2 refi refr 0 0 nmos_lvt l=20n nfin=2
Nr3 ref refi vdd vdd pmos_lvt l=20n nfin=2
Nr4 ref refi 0 0 nmos_lvt l=20n nfin=2
Nf1 fbi fbr vdd vdd pmos_lvt l=20n nfin=2
Nf2 fbi fbr 0 0 nmos_lvt l=20n nfin=2
Nf3 fb fbi vdd vdd pmos_lvt l=20n nfin=2
Nf4 fb fbi 0 0 nmos_lvt l=20n nfin=2
Vguard guard_src 0 pwl(0 0 0.2n 0 0.215n {{vdd}})
Rguard guard_src guard 200
Xp vdd 0 ref fb guard up upb dn dnb pfd
"""
    pump = """Vpre preset_src 0 pwl(0 {vdd} 0.3n {vdd} 0.315n 0)
Rpre preset_src preset 200
Vhi hi_src 0 {vdd}
Rhi hi_src hi 200
Xb vdd 0 hi vbn vbp bias
Xc vdd 0 up upb dn dnb hi hi hi hi hi hi preset vbn vbp vctrl cp
Xl vctrl 0 lpf
"""
    return drivers, pump


# PFD nodes at rest
PFD_IDLE_HIGH = ["ru", "fu", "ra", "fa", "rx1", "fx1", "ux", "dx", "bothb", "anyb", "anyr", "gb"]
PFD_IDLE_LOW = ["rst", "ry1", "fy1", "uw", "dw", "bz1", "rz1", "any", "az1", "anyd", "gz1", "gz2"]


def pfd_state_nodeset(vdd):
    parts = [f"v(xp.{n})={vdd}" for n in PFD_IDLE_HIGH] + [f"v(xp.{n})=0" for n in PFD_IDLE_LOW]
    parts += [f"v(refi)={vdd} v(fbi)={vdd} v(ref)=0 v(fb)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}"]
    return " ".join(parts)


def operating_point(cfg, name, body, probe):
    """Node voltages of one DC solve, as name -> value."""
    folder = spice.run(name, f"Operating point {name}", body + "\n.control\nop\nprint all\n.endc\n", cfg)
    text = (folder / "ngspice.log").read_text(errors="replace")
    values = {}
    for match in re.finditer(r"^(\S+) = (\S+)$", text, re.M):
        node = match.group(1)
        if "#" in node or "(" in node:
            continue
        values[node] = float(match.group(2))
    if probe not in values:
        raise spice.SimulationError(f"{name}: no node voltages in the log")
    return values


def run_pfd(cfg):
    vdd = cfg["vdd"]
    drivers, pump = pfd_parts(vdd)
    spice.progress("pfd: operating points of the pump and the PFD alone")

    # Seed the joined DC solve with the DC solutions of the pump and of the PFD alone, and
    # hold ru and fu high through it. Left alone, the solve lands on the metastable point of
    # the keeper latches or fails at ff -40 C.
    idle = "Vu up 0 0\nVub upb 0 {vdd}\nVd dn 0 0\nVdb dnb 0 {vdd}\n"
    seed = operating_point(cfg, "pfd_op_pump", OPTIONS + "\nVdd vdd 0 {vdd}\n" + pump + idle
                           + PUMP_NODESET.format(v=0.33) + " v(vctrl)=0.33\n", "vctrl")
    for node in ("vdd", "up", "upb", "dn", "dnb", "hi"):
        seed.pop(node, None)
    loads = "".join(f"Cl{n} {n} 0 2f\n" for n in ("up", "upb", "dn", "dnb"))
    alone = operating_point(cfg, "pfd_op_pfd", OPTIONS + "\nVdd vdd 0 {vdd}\n" + drivers + loads
                            + ".nodeset " + pfd_state_nodeset(vdd) + "\n", "xp.ru")
    alone.pop("vdd", None)
    seed.update(alone)
    nodeset = ".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in seed.items())

    body = f"""
{OPTIONS}
Vdd vdd 0 {{vdd}}
{drivers}{pump}{nodeset}
.ic v(xp.ru)={vdd} v(xp.fu)={vdd}
.tran 1p {PFD_STOP:.9e} 0 2p
.control
run
{spice.end_marker()}
set wr_singlescale
wrdata pfd.txt v(up) v(upb) v(dn) v(dnb) v(vctrl)
.endc
"""
    spice.progress("pfd driving the pump into the filter")
    folder = spice.run("pfd", "PFD, pump and filter", body, cfg, stop_time=PFD_STOP)
    wave = spice.read_wrdata(folder / "pfd.txt", ["up", "upb", "dn", "dnb", "vctrl"])
    t = wave["time"]
    level = 0.5 * vdd

    widths = cm.overlaps(t, wave["up"], wave["dn"], level, after=0.4e-9)
    if len(widths) != 2:
        raise MeasureError(f"{len(widths)} UP/DN overlaps, expected 2")
    guard_up = cm.lone_pulse(t, wave["up"], level, after=REF_EDGES[2] - 0.1e-9)
    guard_dn = cm.lone_pulse(t, wave["dn"], level, after=FB_EDGES[2] - 0.1e-9)
    return widths, max(guard_up, guard_dn)


def has_cells(cfg, names):
    text = Path(cfg["netlist"]).read_text(errors="replace").lower()
    return [n for n in names if not re.search(rf"^\.subckt\s+{n}\s", text, re.M)]


def main():
    cfg = spice.corner()
    spice.progress(f"cp bench at {cfg['name']}, vdd {cfg['vdd']} V, {cfg['temp']} C")
    failures = []

    # Currents over the window
    try:
        results = spice.parallel([lambda c=c: run_static(cfg, c) for c in CODES])
        table = dict(zip(CODES, results))
        ratio, code, vctrl = cm.mismatch(table)
        spice.progress(f"worst mismatch at code {code}, vctrl {vctrl:.3f} V")
        middle = 0.5 * cfg["vdd"]
        for code in CODES:
            current = cm.mid_current(table[code], middle)
            cm.check_code_current(current, code)
            if code != 8:
                spice.figure(f"icp_ua_code{code}", current * 1e6)
        spice.figure("mismatch_pct", ratio * 100)
    except (spice.SimulationError, MeasureError) as error:
        failures.append(f"static currents: {error}")

    # Idle pump
    try:
        vset, leak, bias = run_idle(cfg)
        spice.figure("vset_v", vset)
        spice.figure("leak_na", leak * 1e9)
        spice.figure("bias_ua", bias * 1e6)
    except (spice.SimulationError, MeasureError) as error:
        failures.append(f"idle pump: {error}")

    # PFD and guard
    missing = has_cells(cfg, ("pfd", "lpf"))
    if missing:
        failures.append("pfd run: cells " + ", ".join(missing) + " are not in the bench netlist")
    else:
        try:
            widths, guard = run_pfd(cfg)
            spice.figure("pfd_reset_ps", max(widths) * 1e12)
            spice.figure("pfd_reset_min_ps", min(widths) * 1e12)
            spice.figure("guard_ps", guard * 1e12)
        except (spice.SimulationError, MeasureError) as error:
            failures.append(f"pfd run: {error}")

    for failure in failures:
        spice.progress("FAILED " + failure)
    return 1 if failures else 0


if __name__ == "__main__":
    spice.bench_main(main, "cp")
