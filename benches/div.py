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

# Restart case at the top of the locked range, where delta is smallest
RESTART_GHZ = 4.0
RESTART_RATIO = 8
RESTART_OFFSETS = [(j / 4 + (2 * j + 1) / 64) for j in range(4)]
RESTART_PERIODS = 0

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


def deck(cfg, freq, releases, periods, step):
    vdd = cfg["vdd"]
    period = 1 / freq
    ref, restart, ratio_bits, plan, stop = schedule(releases, period, vdd, periods)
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
    return "\n".join(lines), plan, stop


def simulate(cfg, name, freq, releases, periods, step):
    body, plan, stop = deck(cfg, freq, releases, periods, step)
    progress(f"{name}: {len(releases)} releases at {freq / 1e9:.3f} GHz, {stop * 1e9:.1f} ns")
    folder = spice.run(name, f"Divider {name.replace('_', ' ')}", body, cfg, stop_time=stop)
    return spice.read_wrdata(Path(folder) / "waves.txt", SIGNALS), plan


def judge(wave, plan, vdd, name, periods, restart):
    """Count errors, the ctlclk ratio and, for a restart run, the restart errors of one run."""
    time = wave["time"]
    level = vdd / 2
    phases = [crossings(time, wave[f"dv{k}"], level, "rise") for k in range(8)]
    settled = phases[0][phases[0] > 1e-9]
    period = float(np.mean(np.diff(settled)))
    fb = crossings(time, wave["fb"], level, "rise")
    ref = crossings(time, wave["ref"], level, "rise")
    results = []
    for item in plan:
        ratio, release = item["ratio"], item["release"]
        reference = ratio * period
        edges = div_measure.window(fb, release + reference / 2, item["end"])
        if restart:
            errors = div_measure.first_edge_errors(edges)
        else:
            errors = div_measure.count_errors(edges, period, ratio, periods)
        result = {"ratio": ratio, "errors": errors, "restart": None}
        if errors == 0 and restart:
            index = np.searchsorted(time, edges[-1])
            samples = [wave[f"s{k}"][index] for k in range(4)]
            phase = div_measure.selected_phase(samples, vdd)
            delay = div_measure.fixed_delay(edges[-1], phases[phase], period)
            ref_next = div_measure.window(ref, release + reference / 2, item["end"])[0]
            error = div_measure.restart_error(edges[0], ref_next, delay)
            start = div_measure.window(ref, release - period / 2, release + period / 2)[0]
            lead = phases[phase][phases[phase] > start - period / 2][0] - start
            if abs(error) > period / 8:
                result["errors"] += 1
            result.update(restart=error, delay=delay, phase=phase, lead=lead)
            progress(f"{name}: N = {ratio} counts right, phase {phase} is {lead * 1e12:.1f} ps "
                     f"after ref, fixed delay {delay * 1e12:.1f} ps, "
                     f"restart error {error * 1e12:.1f} ps")
        elif errors == 0:
            progress(f"{name}: N = {ratio} counts right")
        else:
            progress(f"{name}: N = {ratio} has {errors} wrong or missing periods "
                     f"({edges.size} fb edges)")
        results.append(result)
    if restart:
        return results, period, None
    ctl = crossings(time, wave["ctlclk"], level, "rise")
    ctl_ratio = div_measure.ratio_of_periods(ctl[ctl > 1e-9], period)
    progress(f"{name}: VCO period {period * 1e12:.2f} ps, ctlclk every {ctl_ratio:.3f} periods")
    return results, period, ctl_ratio


def count_releases(group):
    """Each ratio released at its own place in the VCO cycle."""
    return [(ratio, (ratio - 8) / len(RATIOS) + 0.02) for ratio in group]


def main():
    cfg = spice.corner()
    freq = vco_frequency(cfg)
    # A coarser step than a thirtieth of the period stalls the fast corner's run.
    step = 1 / freq / STEPS_PER_CYCLE
    jobs = [lambda g=g: simulate(cfg, "ratios_" + "_".join(map(str, g)), freq,
                                 count_releases(g), PERIODS, step) for g in GROUPS]
    restart_releases = [(RESTART_RATIO, offset) for offset in RESTART_OFFSETS]
    jobs.append(lambda: simulate(cfg, "restart", RESTART_GHZ * 1e9, restart_releases,
                                 RESTART_PERIODS, 1 / (RESTART_GHZ * 1e9) / STEPS_PER_CYCLE))
    runs = spice.parallel(jobs)

    # count at the highest VCO frequency
    results, ctl_ratios = [], []
    for group, (wave, plan) in zip(GROUPS, runs[:-1]):
        name = "ratios_" + "_".join(map(str, group))
        found, period, ctl_ratio = judge(wave, plan, cfg["vdd"], name, PERIODS, False)
        results += found
        ctl_ratios.append(ctl_ratio)
    if sorted(r["ratio"] for r in results) != RATIOS:
        raise MeasureError("not every ratio was run")

    # restart at the top of the locked range
    wave, plan = runs[-1]
    restarts, period, _ = judge(wave, plan, cfg["vdd"], "restart", RESTART_PERIODS, True)
    errors = [r["restart"] for r in restarts if r["restart"] is not None]
    if not errors:
        raise MeasureError("no restart gave a single first fb edge")

    # A restart whose first fb edge misses the next reference edge by more than delta counts too.
    figure("count_errors", sum(r["errors"] for r in results + restarts), "{:d}")
    figure("restart_errors", sum(r["errors"] for r in restarts), "{:d}")
    figure("restart_worst_ps", div_measure.worst(errors) * 1e12, "{:.2f}")
    figure("restart_spread_ps", div_measure.spread(errors) * 1e12, "{:.2f}")
    figure("delta_ps", period / 8 * 1e12, "{:.2f}")
    figure("ctlclk_ratio", div_measure.worst(np.array(ctl_ratios) - 32) + 32, "{:.4f}")
    figure("fixed_delay_ps", np.mean([r["delay"] for r in restarts if r["restart"] is not None]) * 1e12,
           "{:.2f}")
    figure("vco_max_ghz", freq / 1e9, "{:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "div")
