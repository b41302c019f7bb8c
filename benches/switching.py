# Adder frequency and duty switching

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from duty import SOURCE_OHMS, VCO_HZ, deck_body
from peafly import fa_measure, spice, vco_char
from peafly.measure import crossings, pulses

NEVER = 99
PHASE_RUN = 2.5e-9
PHASE_SETTLE = 0.8e-9
START_CYCLE = 3
HOLD = 2

# (FREQ, Dmode, phase steps after the A edge on which load arrives); five arrival phases
# over the two runs, each run starting from rstb at FREQ 16, Dmode 0
LOAD_RUNS = {
    "dmode": [(16, 7, 1), (16, 0, 7), (30, 0, 13), (16, 0, 10)],
    "freq64": [(64, 0, 4), (16, 0, 1)],
}

# rstb releases, in phase steps after a rising edge of ph3
RELEASES = [0, 2, 4, 6]
RESET_LOW = 0.75e-9
RESET_CHECK = 2.0e-9


def phase_run(cfg, band, vctrl):
    """Rising edges of ph0 from the VCO alone with the adder's input load on every phase."""
    vdd = cfg["vdd"]
    phases = " ".join(f"ph{k}" for k in range(8))
    dividers = " ".join(f"dv{k}" for k in range(8))
    lines = [
        ".option method=trap",
        f"Vdd vdd 0 pwl(0 0 100p {vdd})",
        f"Vctrl vctrl_source 0 {vctrl:.6g}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
    ]
    for bit, level in enumerate(vco_char.band_bits(band)):
        lines.append(f"Vb{bit} b{bit}_source 0 {vdd * level}")
        lines.append(f"Rb{bit} b{bit}_source b{bit} {SOURCE_OHMS}")
    lines.append(f"Xvco vdd 0 vctrl b0 b1 b2 b3 {phases} {dividers} vco")
    lines += vco_char.load_lines()
    lines += [f".tran 1p {PHASE_RUN:.6g} 0 2p", ".control", "set wr_singlescale", "run",
              spice.end_marker(), "wrdata phases.txt v(ph0)", ".endc"]
    where = spice.run("phase", "VCO phase before the adder runs", "\n".join(lines), cfg,
                      stop_time=PHASE_RUN)
    wave = spice.read_wrdata(Path(where) / "phases.txt", ["ph0"])
    edges = crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    edges = edges[edges > PHASE_SETTLE]
    if edges.size < 6:
        raise fa_measure.MeasureError("the VCO did not start")
    return edges


class Clock:
    """Phase steps of the adder's model to seconds, from measured ph0 edges."""

    def __init__(self, ph0_edges):
        self.origin = ph0_edges[0]
        self.period = float(np.mean(np.diff(ph0_edges[-5:])))
        self.step = self.period / fa_measure.PHASES

    def time(self, steps):
        return self.origin + steps * self.step


def hold_periods(freq):
    """Periods of the new FREQ that must hold; one at FREQ 64 keeps the run short."""
    return 1 if freq > 32 else HOLD


def schedule(plan):
    """Load times in phase steps, each a set number of steps after a modelled A edge and
    after the model shows the previous load's new period holding."""
    release = fa_measure.PHASES * START_CYCLE + 7
    loads = []
    a, b, _ = fa_measure.simulate(800, release=release)
    ready = a[0] + 1
    for freq, dmode, offset in plan:
        edge = a[a >= ready][0]
        loads.append((edge + offset, freq, dmode))
        a, b, _ = fa_measure.simulate(800, loads=loads, release=release)
        arrival = loads[-1][0]
        after = a[a >= a[a <= arrival][-1]]
        cycles = fa_measure.settle_count(after, arrival, freq, 0.01, hold=hold_periods(freq),
                                         falls=b, new_high=fa_measure.high_steps(freq, dmode))
        ready = after[cycles + hold_periods(freq)]
    return release, loads, a


def check_loads(clock, rises, falls, loads, start_words):
    """Cycles to settle and runts for each load, from the measured output edges."""
    step = clock.step
    worst, runts = 0, 0
    words = start_words
    for index, (arrival, freq, dmode) in enumerate(loads):
        load_time = clock.time(arrival)
        if index + 1 < len(loads):
            end = clock.time(loads[index + 1][0]) + freq * step + step
        else:
            end = rises[-1] + step
        inside = rises[rises <= end]
        last = rises[rises <= load_time]
        if last.size == 0:
            raise fa_measure.MeasureError(f"no output edge before the load at {load_time:.4g} s")
        offset = (load_time - last[-1]) / step
        try:
            cycles = fa_measure.settle_count(inside, load_time, freq * step, step / 4, hold=hold_periods(freq),
                                             falls=falls, new_high=fa_measure.high_steps(freq, dmode) * step)
        except fa_measure.MeasureError as error:
            if "never holds" not in str(error):
                raise
            cycles = NEVER
        begin = last[-1] - words[0] * step
        widths = [w for w in pulses(rises, falls) if begin <= w[0] < end]
        limit = fa_measure.runt_limit(words, (freq, dmode), step)
        short = fa_measure.runt_count(widths, limit, step / 2)
        spice.progress(f"FREQ {words[0]} Dmode {words[1]} to FREQ {freq} Dmode {dmode}: load "
                       f"{offset:.1f} steps after an output rise, {cycles} cycles, {short} runts")
        worst = max(worst, cycles)
        runts += short
        words = (freq, dmode)
    return worst, runts


def load_run(cfg, band, vctrl, clock, name):
    release, loads, a = schedule(LOAD_RUNS[name])
    last = loads[-1]
    stop = clock.time(a[a > last[0]][hold_periods(last[1]) + 1] + 4)
    load_times = [(clock.time(t), f, d) for t, f, d in loads]
    body = deck_body(cfg, band, vctrl, [clock.time(release)], load_times, stop)
    where = spice.run(name, f"Adder loads of FREQ and Dmode, run {name}", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["out"])
    level = cfg["vdd"] / 2
    rises = crossings(wave["time"], wave["out"], level, "rise")
    falls = crossings(wave["time"], wave["out"], level, "fall")
    return check_loads(clock, rises, falls, loads, (16, 0))


def reset_run(cfg, band, vctrl, clock):
    """rstb released at several points of one VCO period, each followed by a check of the clock."""
    vdd = cfg["vdd"]
    step = clock.step
    spans = []
    cycle = START_CYCLE
    for offset in RELEASES:
        release = clock.time(8 * cycle + 3 + offset)
        spans.append(release)
        cycle += int(np.ceil((RESET_CHECK + RESET_LOW) / clock.period)) + 1
    stop = spans[-1] + RESET_CHECK
    body = deck_body(cfg, band, vctrl, spans, [], stop)
    where = spice.run("resets", "Adder reset releases across a VCO period", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(Path(where) / "waves.txt", ["out"])
    rises = crossings(wave["time"], wave["out"], vdd / 2, "rise")
    falls = crossings(wave["time"], wave["out"], vdd / 2, "fall")
    failures = 0
    for offset, release in zip(RELEASES, spans):
        window = (rises > release) & (rises < release + RESET_CHECK)
        edges = rises[window]
        ok = edges.size >= 3
        if ok:
            periods = np.diff(edges[-3:])
            highs = [falls[falls > r][0] - r for r in edges[-3:-1]]
            ok = (np.all(np.abs(periods - 16 * step) < step / 4)
                  and np.all(np.abs(np.array(highs) - 8 * step) < step / 4))
        spice.progress(f"rstb released {offset} steps after ph3: "
                       f"{'clock at FREQ 16, Dmode 0' if ok else 'no correct clock'}")
        failures += 0 if ok else 1
    return failures


def main():
    cfg = spice.corner()
    spice.progress(f"corner {cfg['name']}: VCO to {VCO_HZ / 1e9:.1f} GHz")
    band, vctrl = vco_char.find_vctrl(cfg, VCO_HZ, Path(cfg["dir"]) / "vctrl")
    clock = Clock(phase_run(cfg, band, vctrl))
    spice.progress(f"band {band}, vctrl {vctrl:.4f} V, VCO period {clock.period * 1e12:.2f} ps")

    # load runs and reset releases in parallel
    jobs = [lambda n=n: load_run(cfg, band, vctrl, clock, n) for n in LOAD_RUNS]
    jobs.append(lambda: reset_run(cfg, band, vctrl, clock))
    *loads, failures = spice.parallel(jobs)
    spice.figure("cycles", max(c for c, _ in loads))
    spice.figure("runts", sum(r for _, r in loads))
    spice.figure("rstb_failures", failures)


if __name__ == "__main__":
    spice.bench_main(main, "switching")
