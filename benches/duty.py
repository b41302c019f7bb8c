# Adder duty cycle under mismatch

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from peafly import fa_measure, mismatch, spice, vco_char
from peafly.measure import crossings

VCO_HZ = 4.0e9
FREQ = 16
SEEDS = range(1, 9)
RELEASE = 1.0e-9
EDGE = 15e-12
SOURCE_OHMS = 200
LOAD_FARADS = 20e-15
WORD_LEAD = 0.25e-9

# A 3 ps step moves the duty error of a draw by at most 0.04 % of the period against 2 ps,
# and saves a fifth of the CPU time.
MAX_STEP = 3e-12

# Loads go 37 phase steps after the release and then every two output periods. At FREQ 16
# a load is taken at the ph3 edge that ends an A cycle, and from 35 to 39 steps every
# release phase gives each Dmode exactly two periods with the words held until the ack,
# so no phase run is needed.
FIRST_LOAD_STEPS = 37
HOLD_STEPS = 2 * FREQ
CYCLES_PER_DMODE = 2

# the first A edge comes at least 21 steps after the release
FIRST_EDGE_STEPS = 20


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def word_levels(value, bits, vdd):
    return [vdd * ((value >> bit) & 1) for bit in range(bits)]


def reset_points(vdd, releases, low_time):
    """rstb held low from the start, released at each time, and pulled low low_time before the next."""
    points = [(0.0, 0.0)]
    for index, release in enumerate(releases):
        if index:
            points += [(release - low_time, vdd), (release - low_time + EDGE, 0.0)]
        points += [(release, 0.0), (release + EDGE, vdd)]
    return points


def stimulus(vdd, releases, loads, start=(FREQ, 0), low_time=0.75e-9):
    """Sources for rstb, load and the words. loads holds (time, freq, dmode); each toggles
    load at its time, with the words changed WORD_LEAD before."""
    freq_points = [[(0.0, v)] for v in word_levels(start[0], 7, vdd)]
    dmode_points = [[(0.0, v)] for v in word_levels(start[1], 3, vdd)]
    load_points = [(0.0, 0.0)]
    level = 0.0
    words = start
    for time, freq, dmode in loads:
        fa_measure.check_words(freq, dmode)
        for points, old, new in zip(freq_points, word_levels(words[0], 7, vdd), word_levels(freq, 7, vdd)):
            points += [(time - WORD_LEAD, old), (time - WORD_LEAD + EDGE, new)]
        for points, old, new in zip(dmode_points, word_levels(words[1], 3, vdd), word_levels(dmode, 3, vdd)):
            points += [(time - WORD_LEAD, old), (time - WORD_LEAD + EDGE, new)]
        load_points += [(time, level), (time + EDGE, vdd - level)]
        level = vdd - level
        words = (freq, dmode)

    lines = ["* reset, load and words through the register block's drive"]
    lines.append(f"Vrst rstb_source 0 {pwl(reset_points(vdd, releases, low_time))}")
    lines.append(f"Rrst rstb_source rstb {SOURCE_OHMS}")
    lines.append(f"Vload load_source 0 {pwl(load_points)}")
    lines.append(f"Rload load_source load {SOURCE_OHMS}")
    for bit, points in enumerate(freq_points):
        lines.append(f"Vf{bit} f{bit}_source 0 {pwl(points)}")
        lines.append(f"Rf{bit} f{bit}_source f{bit} {SOURCE_OHMS}")
    for bit, points in enumerate(dmode_points):
        lines.append(f"Vd{bit} d{bit}_source 0 {pwl(points)}")
        lines.append(f"Rd{bit} d{bit}_source d{bit} {SOURCE_OHMS}")
    return lines


def deck_body(cfg, band, vctrl, releases, loads, stop, probes=("v(out)",), start=(FREQ, 0),
              max_step=MAX_STEP):
    """VCO, adder and output buffer from a supply ramp; the VCO is set by band and vctrl."""
    vdd = cfg["vdd"]
    phases = " ".join(f"ph{k}" for k in range(8))
    dividers = " ".join(f"dv{k}" for k in range(8))
    lines = [
        ".option method=trap",
        "",
        "* supply ramp, no initial conditions",
        f"Vdd vdd 0 pwl(0 0 100p {vdd})",
        "",
        "* control voltage through the pump's output resistance, band code from logic",
        f"Vctrl vctrl_source 0 {vctrl:.6g}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
    ]
    for bit, level in enumerate(vco_char.band_bits(band)):
        lines.append(f"Vb{bit} b{bit}_source 0 {vdd * level}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    lines += [
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {phases} {dividers} vco",
        f"Xfa vdd 0 rstb {phases} f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 load ack clk fa",
        "Xout vdd 0 clk out outbuf",
        "",
        "* the divider's inputs, the clock tree root and the register block's ack input",
    ]
    for k in range(8):
        lines.append(f"Nldp{k} load_dv{k} dv{k} vdd vdd pmos_lvt l=20n nfin=2")
        lines.append(f"Nldn{k} load_dv{k} dv{k} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"Cwdv{k} dv{k} 0 {{wire_cap}}")
        lines.append(f"Cwld{k} load_dv{k} 0 {{wire_cap}}")
        lines.append(f"Cwph{k} ph{k} 0 {{wire_cap}}")
    lines += [
        f"Cout out 0 {LOAD_FARADS:.6g}",
        "Nlap ack_in ack vdd vdd pmos_lvt l=20n nfin=1",
        "Nlan ack_in ack 0 0 nmos_lvt l=20n nfin=1",
        "Cwack ack 0 {wire_cap}",
        "Cwai ack_in 0 {wire_cap}",
        "Cwclk clk 0 {wire_cap}",
        "",
        *stimulus(vdd, releases, loads, start),
        "",
        f".tran 1p {stop:.6g} 0 {max_step:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        "wrdata waves.txt " + " ".join(probes),
        ".endc",
    ]
    return "\n".join(lines)


def dmode_schedule(step, release=RELEASE):
    """Load times of Dmode 1 to 7 at FREQ 16 and the stop time, for a phase step in seconds."""
    lead = WORD_LEAD * fa_measure.PHASES * VCO_HZ
    offsets, latest = fa_measure.dmode_sweep(FIRST_LOAD_STEPS, HOLD_STEPS, FREQ, CYCLES_PER_DMODE, lead)
    loads = [(release + o * step, FREQ, d + 1) for d, o in enumerate(offsets)]

    # the output rises two to three steps after its A edge
    return loads, release + (latest + 6) * step


def run_draw(cfg, band, vctrl, seed):
    """One transient through Dmode 0 to 7 with one mismatch draw; the duty error of each
    Dmode as a fraction of the period, averaged over its two periods."""
    name = f"seed{seed}"
    folder = Path(cfg["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(cfg["netlist"]).read_text()
    netlist = folder / "netlist_mismatch.spice"
    netlist.write_text(mismatch.with_mismatch(text, seed))
    draw = dict(cfg, netlist=netlist)

    # Time the loads from this draw's own VCO. Mismatch moves it by up to 3 % at the
    # nominal control voltage, which over the sweep is more than the 2-step margin.
    vco_hz = vco_char.measure(draw, band, [vctrl], folder / "vco")[0]
    step = 1 / (fa_measure.PHASES * vco_hz)
    loads, stop = dmode_schedule(step)
    title = f"Adder duty at FREQ {FREQ}, Dmode 0 to 7, {name}"
    body = deck_body(cfg, band, vctrl, [RELEASE], loads, stop)
    where = spice.run(name, title, body, draw, stop_time=stop)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["out"])
    level = cfg["vdd"] / 2
    rises = crossings(wave["time"], wave["out"], level, "rise")
    falls = crossings(wave["time"], wave["out"], level, "fall")

    # skip the pulses that the toggles make before the synchroniser lets reset go
    rises = rises[rises > RELEASE + FIRST_EDGE_STEPS * step]
    if rises.size < 8 * CYCLES_PER_DMODE + 1:
        raise fa_measure.MeasureError(f"{name}: {rises.size - 1} output cycles, expected {8 * CYCLES_PER_DMODE}")
    period = float(np.median(np.diff(rises)))
    found = fa_measure.duty_by_dmode(rises, falls, FREQ, period)

    # Both periods of a Dmode are needed, because alternate periods pass different toggles.
    counts = [len(found.get(d, [])) for d in range(8)]
    if any(c != CYCLES_PER_DMODE for c in counts[:7]) or counts[7] < CYCLES_PER_DMODE:
        raise fa_measure.MeasureError(f"{name}: periods per Dmode {counts}, expected {CYCLES_PER_DMODE} each")
    errors = {d: float(np.mean(found[d][:CYCLES_PER_DMODE])) for d in range(8)}
    spice.progress(f"{name}: VCO {vco_hz / 1e9:.4f} GHz, " + " ".join(f"{d}:{100 * e:+.3f}%" for d, e in errors.items()))
    return errors


def main():
    cfg = spice.corner()
    spice.progress(f"corner {cfg['name']}: VCO to {VCO_HZ / 1e9:.1f} GHz")
    band, vctrl = vco_char.find_vctrl(cfg, VCO_HZ, Path(cfg["dir"]) / "vctrl")
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V; seeds {SEEDS[0]} to {SEEDS[-1]}")

    # one transient for each seeded draw
    runs = spice.parallel([lambda s=s: run_draw(cfg, band, vctrl, s) for s in SEEDS])

    # mean and sample sigma over the draws, per Dmode
    errors = {d: [run[d] for run in runs] for d in range(8)}
    stats, worst = fa_measure.duty_statistics(errors)
    spice.figure("error_pct", 100 * worst)
    spice.figure("samples", len(SEEDS))
    for dmode, (mean, sigma) in stats.items():
        spice.figure(f"dmode{dmode}_mean_pct", 100 * mean)
        spice.figure(f"dmode{dmode}_sigma_pct", 100 * sigma)


if __name__ == "__main__":
    spice.bench_main(main, "duty")
