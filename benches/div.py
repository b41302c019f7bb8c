# Divider bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from peafly import div_measure, spice, vco_char        # noqa: E402
from peafly.measure import MeasureError, crossings     # noqa: E402
from peafly.spice import figure, progress  # noqa: E402

RATIOS = list(range(8, 17))
GROUPS = [[8, 11, 14], [9, 12, 15], [10, 13, 16]]
PERIODS = 1
STEPS_PER_CYCLE = 30

# Restarts at the lock point of every ratio, from a 250 MHz reference with a 50 % duty
REF_PERIOD = 4e-9
LOCK_RESTARTS = 4
RESTART_AFTER_EDGE = 0.17e-9
FIRST_HOLD = 0.6e-9
LOCK_GAP = 1.0e-9
# Steps of 10 to 17 ps stalled runs at 2 to 2.75 GHz on the squaring inverters, and an 8 ps
# step still stalled now and then at ff, so a stalled run is repeated at 5 ps.
LOCK_STEPS = (8e-12, 5e-12)

# Guard time of the PFD at each corner, and the margin the first fb edge must keep inside it
GUARD = {"tt": 155e-12, "ss": 216e-12, "ff": 110e-12}
GUARD_MARGIN = 40e-12

EDGE = 12e-12
SOURCE_OHMS = 200
RAMP = 100e-12
JUNCTION = "asej={{aj({0})}} adej={{aj({0})}} psej={{pj({0})}} pdej={{pj({0})}}"
FB_LOAD = (f"Nfbp fb_load fb vdd vdd pmos_lvt l=20n nfin=2 {JUNCTION.format(2)}\n"
           f"Nfbn fb_load fb 0 0 nmos_lvt l=20n nfin=2 {JUNCTION.format(2)}")
CTL_LOAD = (f"Nckp ck_load ctlclk vdd vdd pmos_lvt l=20n nfin=2 {JUNCTION.format(2)}\n"
            f"Nckn ck_load ctlclk 0 0 nmos_lvt l=20n nfin=2 {JUNCTION.format(2)}")
SIGNALS = [f"dv{k}" for k in range(8)] + ["ref", "fb", "ctlclk", "s0", "s1", "s2", "s3"]
PROBES = [f"v(dv{k})" for k in range(8)] + ["v(ref)", "v(fb)", "v(ctlclk)"] + \
    [f"v(xdiv.s{k})" for k in range(4)]

# Restart sequence, from the last counted reference edge of a ratio. The reference stays high
# for HOLD_CYCLES VCO periods after the clear edge, because the go flop must see run low on
# a clock edge before the samplers open and move the clock select.
RESTART_RISE = 0.15e-9
REF_LOW = 0.2e-9
CLEAR_EDGE = 0.35e-9
LOAD_RATIO = 0.45e-9
RESTART_FALL = 0.5e-9
HOLD_CYCLES = 3
RELEASE_GAP = 0.15e-9


def vco_frequency(cfg):
    """Highest VCO frequency of the corner: band 15 at vctrl = 0 on the transistor VCO."""
    freq = vco_char.measure(cfg, 15, [0.0], Path(cfg["dir"]) / "vco")[0]
    progress(f"transistor VCO at band 15, vctrl 0: {freq / 1e9:.3f} GHz")
    return freq


def bits(value):
    return [(value >> bit) & 1 for bit in range(5)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


class Levels:
    """PWL corners of a logic input with real edges."""

    def __init__(self, start):
        self.points = [(0.0, 0.0), (RAMP, start)]
        self.level = start

    def set(self, time, level):
        if level != self.level:
            self.points += [(time, self.level), (time + EDGE, level)]
            self.level = level

    def text(self, stop):
        return pwl(self.points + [(stop, self.level)])


def schedule(releases, period, vdd, periods):
    """Input waveforms and the release edge of each (ratio, offset), one after another.

    The offset places the release edge of the reference in the VCO cycle, as a fraction
    of the period after a rising edge of dv0.
    """
    ref = Levels(0.0)
    restart = Levels(vdd)
    ratio_bits = [Levels(vdd * b) for b in bits(releases[0][0])]
    plan = []
    last = RAMP - RESTART_RISE
    for ratio, offset in releases:
        if plan:
            restart.set(last + RESTART_RISE, vdd)
        ref.set(last + REF_LOW, 0.0)
        ref.set(last + CLEAR_EDGE, vdd)
        for source, bit in zip(ratio_bits, bits(ratio)):
            source.set(last + LOAD_RATIO, vdd * bit)
        restart.set(last + RESTART_FALL, 0.0)
        low_again = max(RESTART_FALL + EDGE, CLEAR_EDGE + HOLD_CYCLES * period)
        ref.set(last + low_again, 0.0)

        cycles = np.ceil((last + low_again + RELEASE_GAP) / period - offset)
        release = (cycles + offset) * period
        reference = ratio * period
        for k in range(periods + 2):
            ref.set(release + k * reference, vdd)
            if k < periods + 1:
                ref.set(release + (k + 0.5) * reference, 0.0)
        last = release + (periods + 1) * reference
        # fb edges count until the next clear edge, which is what stops the counter
        plan.append({"ratio": ratio, "release": release, "end": last + CLEAR_EDGE})
    # The log gives the end time to six digits, so end on a round time.
    stop = np.ceil((last + CLEAR_EDGE) / 0.1e-9 + 1) * 0.1e-9
    return ref, restart, ratio_bits, plan, stop


def lock_schedule(ratio, vdd):
    """Restarts at the lock point of one ratio, each on a 250 MHz reference.

    Restart is taken in on a hold edge and falls either just after it or at the next falling
    edge, so the reference is low for half a period before the release edge. The compared edge
    follows one reference period later. The gap from there to the next hold edge is the only
    part that is not 250 MHz, and its length moves the next release to its own place in the
    VCO cycle.
    """
    period = REF_PERIOD / ratio
    ref = Levels(0.0)
    restart = Levels(vdd)
    ratio_bits = [Levels(vdd * b) for b in bits(ratio)]
    plan = []
    earliest = FIRST_HOLD
    for index in range(LOCK_RESTARTS):
        # release a fraction of a phase step after a phase, a different phase for each ratio
        step_fraction = (2 * index + 1) / 8
        offset = ((2 * index + ratio) % 8 + step_fraction) / 8
        cycles = np.ceil((earliest + REF_PERIOD) / period - offset)
        release = (cycles + offset) * period
        hold = release - REF_PERIOD
        compare = release + REF_PERIOD
        style = "rise" if index % 2 == 0 else "fall"

        # hold edge, restart released, release edge and compared edge
        ref.set(hold, vdd)
        ref.set(hold + REF_PERIOD / 2, 0.0)
        restart.set(hold + (RESTART_AFTER_EDGE if style == "rise" else REF_PERIOD / 2), 0.0)
        ref.set(release, vdd)
        ref.set(release + REF_PERIOD / 2, 0.0)
        ref.set(compare, vdd)

        # restart again, taken in on the next hold edge
        restart.set(compare + 0.1e-9, vdd)
        ref.set(compare + LOCK_GAP / 2, 0.0)
        earliest = compare + LOCK_GAP
        plan.append({"ratio": ratio, "release": release, "compare": compare, "style": style,
                     "fraction": step_fraction})
    stop = np.ceil(earliest / 0.1e-9 + 1) * 0.1e-9
    return ref, restart, ratio_bits, plan, stop


def deck(cfg, freq, releases, periods, step):
    vdd = cfg["vdd"]
    period = 1 / freq
    ref, restart, ratio_bits, plan, stop = schedule(releases, period, vdd, periods)
    return deck_text(cfg, freq, ref, restart, ratio_bits, stop, step), plan, stop


def deck_text(cfg, freq, ref, restart, ratio_bits, stop, step):
    vdd = cfg["vdd"]
    lines = [
        ".option method=trap",
        "",
        "* supply ramp, no initial conditions",
        f"Vdd vdd 0 pwl(0 0 {RAMP:.3g} {vdd})",
        "",
        "* divider phases: sines squared by an inverter, then a buffer like the VCO's divider buffer",
        "* Sines are used instead of pulses because each pulse corner is a breakpoint, and",
        "* eight phases of them hold the time step near 1 ps.",
    ]
    for k in range(8):
        lines += [
            f"Vph{k} sine{k} 0 sin({vdd / 2} {vdd / 2} {freq:.6g} 0 0 {-45 * k})",
            f"Rph{k} sine{k} square{k} {SOURCE_OHMS}",
            f"Nsp{k} drive{k} square{k} vdd vdd pmos_lvt l=20n nfin=2 {JUNCTION.format(2)}",
            f"Nsn{k} drive{k} square{k} 0 0 nmos_lvt l=20n nfin=2 {JUNCTION.format(2)}",
            f"Nbp{k} dv{k} drive{k} vdd vdd pmos_lvt l=20n nfin=2 {JUNCTION.format(2)}",
            f"Nbn{k} dv{k} drive{k} 0 0 nmos_lvt l=20n nfin=2 {JUNCTION.format(2)}",
            f"Csq{k} square{k} 0 {{wire_cap}}",
            f"Cdr{k} drive{k} 0 {{wire_cap}}",
            f"Cdv{k} dv{k} 0 {{wire_cap}}",
        ]
    lines += [
        "",
        "* reference, restart and ratio from logic drivers",
        f"Vref ref_source 0 {ref.text(stop)}",
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Vrestart restart_source 0 {restart.text(stop)}",
        f"Rrestart restart_source restart {SOURCE_OHMS}",
    ]
    for bit, source in enumerate(ratio_bits):
        lines += [f"Vn{bit} n{bit}_source 0 {source.text(stop)}",
                  f"Rn{bit} n{bit}_source n{bit} {SOURCE_OHMS}"]
    lines += [
        "",
        "Xdiv vdd 0 dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 n0 n1 n2 n3 n4 restart ref fb ctlclk div",
        "",
        "* next stages: PFD input and the controller's clock buffer",
        FB_LOAD,
        CTL_LOAD,
        "Cfb fb 0 {wire_cap}",
        "Cfbl fb_load 0 {wire_cap}",
        "Cck ctlclk 0 {wire_cap}",
        "Cckl ck_load 0 {wire_cap}",
        "",
        f".tran 1p {stop:.6e} 0 {step:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        "wrdata waves.txt " + " ".join(PROBES),
        ".endc",
    ]
    return "\n".join(lines)


def simulate(cfg, name, freq, releases, periods, step):
    body, plan, stop = deck(cfg, freq, releases, periods, step)
    progress(f"{name}: {len(releases)} releases at {freq / 1e9:.3f} GHz, {stop * 1e9:.1f} ns")
    folder = spice.run(name, f"Divider {name.replace('_', ' ')}", body, cfg, stop_time=stop)
    return spice.read_wrdata(Path(folder) / "waves.txt", SIGNALS), plan


def rerun_on_stall(cfg, name, steps, attempt):
    """attempt(step) at the first step, and again at each finer one while ngspice stalls with
    a time step too small. Any other failure, or a stall at the last step, stops the bench."""
    for step in steps:
        try:
            return attempt(step)
        except spice.SimulationError:
            log = Path(cfg["dir"]) / name / "ngspice.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if "timestep too small" not in text.lower() or step == steps[-1]:
                raise
            progress(f"{name}: stalled at a {step * 1e12:.1f} ps step, run again at a finer one")


def simulate_lock(cfg, ratio):
    freq = ratio / REF_PERIOD
    ref, restart, ratio_bits, plan, stop = lock_schedule(ratio, cfg["vdd"])
    name = f"lock_{ratio}"
    progress(f"{name}: {len(plan)} restarts at {freq / 1e9:.3f} GHz, {stop * 1e9:.1f} ns")
    folder = rerun_on_stall(cfg, name, LOCK_STEPS, lambda step: spice.run(
        name, f"Divider restarts at N = {ratio}",
        deck_text(cfg, freq, ref, restart, ratio_bits, stop, step), cfg, stop_time=stop))
    return spice.read_wrdata(Path(folder) / "waves.txt", SIGNALS), plan


def judge(wave, plan, vdd, name, periods):
    """Count errors and the ctlclk ratio of one run."""
    time = wave["time"]
    level = vdd / 2
    phases = crossings(time, wave["dv0"], level, "rise")
    period = float(np.mean(np.diff(phases[phases > 1e-9])))
    fb = crossings(time, wave["fb"], level, "rise")
    results = []
    for item in plan:
        ratio, release = item["ratio"], item["release"]
        edges = div_measure.window(fb, release + ratio * period / 2, item["end"])
        errors = div_measure.count_errors(edges, period, ratio, periods)
        if errors == 0:
            progress(f"{name}: N = {ratio} counts right")
        else:
            progress(f"{name}: N = {ratio} has {errors} wrong or missing periods "
                     f"({edges.size} fb edges)")
        results.append({"ratio": ratio, "errors": errors})
    ctl = crossings(time, wave["ctlclk"], level, "rise")
    ctl_ratio = div_measure.ratio_of_periods(ctl[ctl > 1e-9], period)
    progress(f"{name}: VCO period {period * 1e12:.2f} ps, ctlclk every {ctl_ratio:.3f} periods")
    return results, ctl_ratio


def one_edge(edges, nominal, span):
    found = div_measure.window(edges, nominal - span, nominal + span)
    if found.size != 1:
        raise MeasureError(f"{found.size} reference edges near {nominal * 1e9:.3f} ns, expected 1")
    return float(found[0])


def judge_lock(wave, plan, vdd, limit):
    """First period after each restart at the lock point, from the release edge."""
    time = wave["time"]
    level = vdd / 2
    ratio = plan[0]["ratio"]
    name = f"lock_{ratio}"
    phases = [crossings(time, wave[f"dv{k}"], level, "rise") for k in range(8)]
    period = float(np.mean(np.diff(phases[0][phases[0] > 1e-9])))
    if abs(period * ratio - REF_PERIOD) > 1e-3 * REF_PERIOD:
        raise MeasureError(f"{name}: VCO period {period * 1e12:.2f} ps is not the lock point")
    fb = crossings(time, wave["fb"], level, "rise")
    ref = crossings(time, wave["ref"], level, "rise")
    results = []
    for item in plan:
        release = one_edge(ref, item["release"], REF_PERIOD / 4)
        compare = one_edge(ref, item["compare"], REF_PERIOD / 4)
        found = div_measure.first_period(div_measure.window(fb, release, compare + LOCK_GAP),
                                         release, compare, period)
        miss = div_measure.restart_miss(found, ratio, limit)
        result = {"ratio": ratio, "errors": miss, "edge": None, "delay": None, "restart": None}
        where = f"{name}, restart {item['style']}, {item['fraction']:.3f} step"
        if found is None:
            progress(f"{where}: no fb edge after the release")
            results.append(result)
            continue
        edge, cycles = found
        result.update(edge=edge, cycles=cycles)
        text = f"{where}: first fb edge {edge * 1e12:+.1f} ps, first period {cycles:.2f} cycles"
        if round(cycles) == ratio:
            # the clocking phase and fixed delay of a restart that counted right
            first = compare + edge
            index = np.searchsorted(time, first)
            samples = [wave[f"s{k}"][index] for k in range(4)]
            phase = div_measure.selected_phase(samples, vdd)
            delay = div_measure.fixed_delay(first, phases[phase], period)
            lead = release - (first - delay - ratio * period)
            result.update(delay=delay, restart=div_measure.restart_error(first, compare, delay))
            text += (f", phase {phase} rose {lead * 1e12:.1f} ps before ref, "
                     f"fixed delay {delay * 1e12:.1f} ps")
        progress(text + (" (miss)" if miss else ""))
        results.append(result)
    return results, period


def main():
    cfg = spice.corner()
    if cfg["name"] not in GUARD:
        raise MeasureError(f"no guard time for corner {cfg['name']}")
    limit = GUARD[cfg["name"]] - GUARD_MARGIN
    freq = vco_frequency(cfg)
    # A coarser step than a thirtieth of the period stalls the fast corner's run.
    step = 1 / freq / STEPS_PER_CYCLE
    jobs = [lambda g=g: simulate(cfg, "ratios_" + "_".join(map(str, g)), freq,
                                 count_releases(g), PERIODS, step) for g in GROUPS]
    jobs += [lambda n=n: simulate_lock(cfg, n) for n in reversed(RATIOS)]
    runs = spice.parallel(jobs)

    # count at the highest VCO frequency
    results, ctl_ratios = [], []
    for group, (wave, plan) in zip(GROUPS, runs[:len(GROUPS)]):
        name = "ratios_" + "_".join(map(str, group))
        found, ctl_ratio = judge(wave, plan, cfg["vdd"], name, PERIODS)
        results += found
        ctl_ratios.append(ctl_ratio)
    if sorted(r["ratio"] for r in results) != RATIOS:
        raise MeasureError("not every ratio was run")

    # first period after a restart at the lock point of every ratio
    restarts, steps = [], {}
    for wave, plan in runs[len(GROUPS):]:
        found, period = judge_lock(wave, plan, cfg["vdd"], limit)
        restarts += found
        steps[plan[0]["ratio"]] = period / 8
    if sorted(set(r["ratio"] for r in restarts)) != RATIOS:
        raise MeasureError("not every ratio was restarted")
    edges = [r["edge"] for r in restarts if r["edge"] is not None]
    cycles = [r["cycles"] for r in restarts if r["edge"] is not None]
    delays = [r["delay"] for r in restarts if r["delay"] is not None]
    top = [r["restart"] for r in restarts if r["ratio"] == max(RATIOS) and r["restart"] is not None]
    if not edges:
        raise MeasureError("no restart gave an fb edge")

    # A restart counts as a divider error when its first fb edge leaves the guard window or
    # its first period does not round to N.
    figure("count_errors", sum(r["errors"] for r in results + restarts), "{:d}")
    figure("restart_errors", sum(r["errors"] for r in restarts), "{:d}")
    figure("restart_first_edge_min_ps", min(edges) * 1e12, "{:.2f}")
    figure("restart_first_edge_max_ps", max(edges) * 1e12, "{:.2f}")
    figure("restart_first_edge_limit_ps", limit * 1e12, "{:.2f}")
    figure("restart_first_period_min_cycles", min(cycles), "{:.3f}")
    figure("restart_first_period_max_cycles", max(cycles), "{:.3f}")
    if len(top) >= 2:
        figure("restart_worst_ps", div_measure.worst(top) * 1e12, "{:.2f}")
        figure("restart_spread_ps", div_measure.spread(top) * 1e12, "{:.2f}")
    figure("delta_ps", steps[max(RATIOS)] * 1e12, "{:.2f}")
    figure("ctlclk_ratio", div_measure.worst(np.array(ctl_ratios) - 32) + 32, "{:.4f}")
    if delays:
        figure("fixed_delay_ps", np.mean(delays) * 1e12, "{:.2f}")
        figure("fixed_delay_min_ps", min(delays) * 1e12, "{:.2f}")
        figure("fixed_delay_max_ps", max(delays) * 1e12, "{:.2f}")
    figure("vco_max_ghz", freq / 1e9, "{:.4f}")


def count_releases(group):
    """Each ratio released at its own place in the VCO cycle."""
    return [(ratio, (ratio - 8) / len(RATIOS) + 0.02) for ratio in group]


if __name__ == "__main__":
    spice.bench_main(main, "div")
