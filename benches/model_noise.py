# Phase noise and jitter estimate

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import analysis, noise, table             # noqa: E402
from model import loop as linear                     # noqa: E402
from model.events import NOISE_CHUNK, EventLoop      # noqa: E402
from model.plant import Plant                        # noqa: E402
from peafly import cp_measure, mismatch, noise_runs, vco_char   # noqa: E402
from peafly.measure import MeasureError, crossings   # noqa: E402
from peafly.spice import cpu_seconds, progress, workers   # noqa: E402

F_VCO = 4.0e9
RATIO = 16
FREQ_WORD = 16
F_OUT = 8 * F_VCO / FREQ_WORD
KVCO_STEP = 0.02
FIND_TOLERANCE = 5e-3
BANDWIDTH = 10e6

# The reference is taken as a clean crystal source with a flat phase noise floor at this
# level at 250 MHz. It is a stated assumption, not a simulated figure.
REF_NOISE_DBC_HZ = -150.0

# Time-domain check: reference cycles, seed and the agreement it must reach
TIME_CYCLES = 3072
TIME_SEED = 20261220
TIME_TOLERANCE = 0.2


def report(text):
    """Progress with the CPU time spent so far, ngspice runs included."""
    progress(f"{text} [{cpu_seconds():.0f} CPU-s]")


def loop_point(plant):
    """Band, pump code and linear loop at N = 16 from a plant, as the model has them: the
    band that the controller's search keeps and the code of the pump table."""
    band = analysis.chosen_bands(plant)[RATIO]
    code = table.read()[band, RATIO]
    loop, vlock = analysis.linear_loop(plant, band, RATIO, code)
    report(f"from the plant: band {band}, vctrl {vlock:.4f} V, Kvco {loop.kvco / 1e9:.3f} GHz/V, "
           f"code {code}, bandwidth {linear.bandwidth(loop) / 1e6:.2f} MHz")
    return band, vlock, code, loop


def measured_plant(cfg, band, vlock, curve, code, pump, on_time):
    """A plant of the one band and code in use, from this bench's own runs, for the
    event-driven loop when no plant is given. The pump's edge charge is that of level
    pulses of the measured currents. The loop starts in lock and never presets, so vset is
    set to the lock voltage."""
    low, high = vco_char.window(cfg)
    errors = np.array([-100e-12, 0.0, 100e-12])
    up, dn = pump["up"], pump["dn"]
    level = [dn * (max(-e, 0) + on_time) - up * (max(e, 0) + on_time) for e in errors]
    return Plant(
        corner={k: cfg[k] for k in ("name", "process", "vdd", "temp", "res_scale", "cap_scale",
                                    "wire_cap")}, r=17.5e3 * cfg["res_scale"],
        c1=5.0e-12 * cfg["cap_scale"], c2=0.17e-12 * cfg["cap_scale"],
        vset=vlock, window=(low, high),
        band_vctrl={band: np.array(curve[0])}, band_freq={band: np.array(curve[1])},
        pump_vctrl=np.array([low, high]), pump_up={code: np.array([up, up])},
        pump_dn={code: np.array([dn, dn])}, leakage=0.0, charge_error=errors,
        charge=np.array(level), charge_code=code, charge_vctrl=vlock, reset=on_time,
        guard=250e-12, divider_delay=0.0, ctlclk_delay=0.0, fb_high=8.0,
        notes={"about": "one band and one code from the noise bench"})


def ring_kicks(cfg, kicks, wave):
    """Edges of the kicked ring: the shift each kick leaves, its phase in the cycle, the
    period, and the bias points over the clean cycle before the first kick."""
    vdd = cfg["vdd"]
    edges = crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    edges = edges[edges > noise_runs.START_TIME - noise_runs.KICK_SPACING / F_VCO]
    guess = float(np.median(np.diff(edges)))
    shifts, period, residual = noise_runs.phase_shifts(edges, kicks, guess)
    phases = noise_runs.kick_phases(edges, kicks, period)
    report(f"ring at {1e-9 / period:.4f} GHz, {kicks.size} kicks of "
           f"{noise_runs.KICK_CHARGE * 1e15:.2f} fC, shifts {shifts.min() * 1e15:.0f} to "
           f"{shifts.max() * 1e15:.0f} fs, fit residual {residual * 1e15:.2f} fs")
    start = edges[edges < kicks[0] - period][-1]
    points = noise_runs.bias_points(wave, start, period)
    return {"period": period, "phases": phases, "shifts": shifts, "points": points}


def ring_sources(kicked, ring):
    """Free-running ring: the impulse sensitivity from the kicks, and each node's noise at
    the frozen bias points across the cycle."""
    phases, shifts, period = kicked["phases"], kicked["shifts"], kicked["period"]
    h = noise.effective_sensitivity(phases, shifts, noise_runs.KICK_CHARGE, period,
                                    len(kicked["points"]))

    # Each device's flicker noise keeps its sign through the cycle, but the devices are
    # independent, so they go through the sensitivity one by one.
    whites, flickers = [], []
    for density in ring["ring"]:
        white, flicker = noise_runs.split_flicker(ring["freq"], density)
        whites.append(white)
        flickers.append(flicker)
    sources = [[noise_runs.split_flicker(ring["freq"], d)[1] for d in share]
               for share in ring["shares"]]
    rest = np.clip(np.array(flickers) - np.sum(sources, axis=0), 0, None)
    sources.append(rest)
    report("ring0 flicker by device: " + ", ".join(ring["parts"]) + " and the rest")
    gamma_ratio = abs(np.mean(h)) / np.sqrt(np.mean(h ** 2))
    report(f"sensitivity rms {np.sqrt(np.mean(h ** 2)):.3g} rad/C, mean {np.mean(h):.3g} rad/C "
           f"(ratio {gamma_ratio:.3f}), node white noise {np.min(whites):.3g} to "
           f"{np.max(whites):.3g} A^2/Hz")
    return {"freq": ring["freq"], "period": period, "sensitivity": h, "white": np.array(whites),
            "flicker": np.array(sources), "header_vctrl": np.mean(ring["head_vctrl"], axis=0),
            "phases": phases, "shifts": shifts, "gamma_ratio": gamma_ratio}


def measure_curve(cfg, band, vlock, f_lock, pool):
    """Frequencies just below and above the lock voltage; the curve and Kvco in Hz/V."""
    vctrls = [vlock - KVCO_STEP, vlock + KVCO_STEP]
    below, above = pool.submit(vco_char.measure, cfg, band, vctrls,
                               Path(cfg["dir"]) / "kvco").result()
    if not below > f_lock > above:
        raise MeasureError(f"frequency does not fall through the lock voltage: "
                           f"{below / 1e9:.4f}, {f_lock / 1e9:.4f}, {above / 1e9:.4f} GHz")
    curve = ([vctrls[0], vlock, vctrls[1]], [below, f_lock, above])
    return curve, (below - above) / (2 * KVCO_STEP)


def pump_code(cfg, kvco):
    """Pump code for the target bandwidth at N = 16 when no plant gives one."""
    icp = linear.icp_for_bandwidth(kvco, RATIO, BANDWIDTH, 17.5e3 * cfg["res_scale"],
                                   5.0e-12 * cfg["cap_scale"], 0.17e-12 * cfg["cap_scale"])
    return int(np.clip(round(icp / cp_measure.UNIT_CURRENT), 1, 31))


def pump_loop(cfg, kvco, code, pump, loop=None):
    """The pump noise run's currents checked against the code, and the linear loop at
    N = 16 with the measured pump unless the plant's loop is given."""
    for name in ("up", "dn"):
        cp_measure.check_code_current(pump[name], int(code))
    if loop is None:
        icp = 0.5 * (pump["up"] + pump["dn"])
        loop = linear.Loop(float(icp), float(kvco), RATIO, 17.5e3 * cfg["res_scale"],
                           5.0e-12 * cfg["cap_scale"], 0.17e-12 * cfg["cap_scale"])
    report(f"code {code}: UP {pump['up'] * 1e6:.2f} uA, DN {pump['dn'] * 1e6:.2f} uA, "
           f"bandwidth {linear.bandwidth(loop) / 1e6:.2f} MHz, "
           f"phase margin {linear.phase_margin(loop):.1f} deg")
    return loop


def jitter_figures(cfg, plant=None, pool=None):
    """Noise runs at this corner and the jitter estimate at the 2 GHz output, in ps. The
    jitter is an estimate from simulated sensitivities and device noise.

    With a plant (model.plant.Plant of this corner) the band, pump code and linear loop are
    the model's, and the event-driven loop runs on it. Without one they are measured here,
    and the event-driven loop runs on a plant of the band and code in use. The runs go to
    pool, an executor with one ngspice run a worker, or to a pool of this call's own."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=workers()) as own:
            return jitter_figures(cfg, plant, own)
    folder = Path(cfg["dir"])
    netlist = cfg["netlist"]
    if plant is not None:
        band, vlock, code, plant_loop = loop_point(plant)
        kvco = plant_loop.kvco
    else:
        band, vlock = vco_char.find_vctrl(cfg, F_VCO, folder / "find", tolerance=FIND_TOLERANCE)
        code, plant_loop = None, None

    # Queue every run that needs no other first. The divider and adder take phases at the
    # locked frequency, N times the reference, so they need not wait for the ring.
    isf = pool.submit(noise_runs.run_isf, cfg, netlist, band, vlock, 1 / F_VCO, folder / "isf")
    runs = {}
    if code is not None:
        runs["pump"] = pool.submit(noise_runs.run_pump_noise, cfg, vlock, int(code),
                                   folder / "pump_noise")
        runs["pfd"] = pool.submit(noise_runs.run_pfd, cfg, netlist, vlock, code, folder / "pfd")
    runs["filter"] = pool.submit(noise_runs.run_filter_noise, cfg, folder / "filter_noise")
    runs["div"] = pool.submit(noise_runs.run_divider, cfg, netlist, F_VCO, folder / "div")
    # Trace the adder and buffer on a flattened netlist, because the chain search and the
    # frozen-point runs read a block's own device lines and the adder is built of sub-circuits.
    flat = folder / "flat_cells.spice"
    flat.write_text(mismatch.flatten(Path(netlist).read_text()))
    flat_cfg = dict(cfg, netlist=flat)
    runs["adder"] = pool.submit(noise_runs.run_adder, flat_cfg, flat, F_VCO, folder / "adder")

    # oscillator
    kicked = ring_kicks(cfg, *isf.result())
    ring_noise = pool.submit(noise_runs.run_ring_noise, cfg, netlist, band, kicked["points"],
                             folder / "ring_noise")
    f_lock = 1 / kicked["period"]
    if plant is None:
        curve, kvco = measure_curve(cfg, band, vlock, f_lock, pool)
        code = pump_code(cfg, kvco)
        runs["pump"] = pool.submit(noise_runs.run_pump_noise, cfg, vlock, code,
                                   folder / "pump_noise")
        runs["pfd"] = pool.submit(noise_runs.run_pfd, cfg, netlist, vlock, code, folder / "pfd")
    report(f"Kvco {kvco / 1e9:.3f} GHz/V at {vlock:.4f} V")

    # frozen-point runs along each edge's chain
    pfd = runs["pfd"].result()
    pfd_chains = [pool.submit(noise_runs.chain_jitter, cfg, netlist, "pfd", points,
                              folder / f"pfd_noise{k}") for k, points in enumerate(pfd["chains"])]
    div_chain = pool.submit(noise_runs.chain_jitter, cfg, netlist, "div", runs["div"].result(),
                            folder / "div_noise")
    fa_points, buf_points = runs["adder"].result()
    fa_chain = pool.submit(noise_runs.chain_jitter, flat_cfg, flat, "fa", fa_points,
                           folder / "fa_noise")
    buf_chain = pool.submit(noise_runs.chain_jitter, flat_cfg, flat, "outbuf", buf_points,
                            folder / "outbuf_noise")

    # pump, filter and loop
    pump = runs["pump"].result()
    loop = pump_loop(cfg, kvco, code, pump, plant_loop)
    filt = runs["filter"].result()

    # PFD edges and the pump's on-time
    on_time = 0.5 * (pfd["up_width"] + pfd["dn_width"])
    duty = on_time / linear.T_REF
    pfd_var, pfd_flicker = 0.0, 0.0
    for job in pfd_chains:
        var, flick, freq_pfd, rows = job.result()
        pfd_var += var
        pfd_flicker = pfd_flicker + flick
        report("PFD chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    report(f"pump on {on_time * 1e12:.1f} ps a cycle (duty {duty * 100:.2f} %)")

    # divider and adder edges
    div_var, div_flicker, _, rows = div_chain.result()
    report("divider chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    fa_var, fa_flicker, _, rows = fa_chain.result()
    report("adder chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    buf_var, buf_flicker, _, rows = buf_chain.result()
    report("buffer chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    ring = ring_sources(kicked, ring_noise.result())

    # sources on one frequency grid
    freq = ring["freq"]
    for other in (pump["freq"], filt["freq"], freq_pfd):
        if not np.array_equal(other, freq):
            raise MeasureError("noise sweeps differ between runs")
    white_pump, flicker_pump = noise_runs.split_flicker(freq, pump["current"])
    vco_ring = noise.ring_phase_noise(freq, ring["sensitivity"], ring["white"],
                                      ring["flicker"])
    vco_header = noise.control_phase_noise(freq, ring["header_vctrl"], kvco)
    sources = {
        "vco": ("oscillator", vco_ring + vco_header),
        "pump": ("pump", duty * white_pump + duty ** 2 * flicker_pump),
        "pfd": ("input", noise.edge_density(pfd_var, linear.F_REF, freq, pfd_flicker)),
        "div": ("input", noise.edge_density(div_var, linear.F_REF, freq, div_flicker)),
        "r1": ("control", filt["vctrl"]),
        "adder": ("output", noise.edge_density(fa_var + buf_var, F_OUT, freq,
                                               fa_flicker + buf_flicker)),
        "ref": ("input", np.full(freq.shape, noise.timing_from_dbc(REF_NOISE_DBC_HZ,
                                                                    linear.F_REF))),
    }
    shaped = noise.closed_loop(freq, loop, f_lock, sources)
    table = noise.jitter_table(freq, shaped)
    # the same oscillator, pump and input sources through the event-driven loop
    if plant is None:
        plant = measured_plant(cfg, band, vlock, curve, code, pump, on_time)
    loop_sources = ("vco", "pump", "pfd", "div", "ref")
    inputs = sum(sources[k][1] for k in ("pfd", "div", "ref"))
    report(f"event-driven loop over {TIME_CYCLES} reference cycles, seed {TIME_SEED}")
    time_domain = noise.time_domain_jitter(
        EventLoop, plant, band, RATIO, code,
        {"freq": freq, "oscillator": sources["vco"][1], "pump": sources["pump"][1],
         "input": inputs}, TIME_CYCLES, TIME_SEED, NOISE_CHUNK)
    integrated = float(np.sqrt(sum(table[k] ** 2 for k in loop_sources)))
    agreement = 100 * (time_domain / integrated - 1)
    report(f"loop sources: {integrated * 1e12:.3f} ps integrated, "
           f"{time_domain * 1e12:.3f} ps in the event-driven loop ({agreement:+.1f} %)")
    if abs(agreement) > 100 * TIME_TOLERANCE:
        raise MeasureError(f"event-driven loop gives {time_domain * 1e12:.3f} ps against "
                           f"{integrated * 1e12:.3f} ps integrated, beyond "
                           f"{100 * TIME_TOLERANCE:.0f} %")

    ring_only = noise.rms_jitter(freq, noise.closed_loop(
        freq, loop, f_lock, {"ring": ("oscillator", vco_ring)})["ring"])
    report(f"oscillator: ring nodes {ring_only * 1e12:.3f} ps, header "
           f"{np.sqrt(max(table['vco'] ** 2 - ring_only ** 2, 0)) * 1e12:.3f} ps")

    # free-running phase noise at 1 MHz, for reference
    free = vco_ring + vco_header
    free_dbc = 10 * np.log10(np.exp(np.interp(np.log(1e6), np.log(freq), np.log(free))) / 2)

    # write the spectra for the plot
    with open(folder / "phase_noise.json", "w") as out:
        json.dump({"corner": cfg["name"], "f_vco": f_lock, "f_out": F_OUT,
                   "freq": freq.tolist(),
                   "free_running_dbc": noise.dbc_from_timing(
                       (vco_ring + vco_header) / (2 * np.pi * f_lock) ** 2, F_OUT).tolist(),
                   "sources_dbc": {k: noise.dbc_from_timing(v + 1e-300, F_OUT).tolist()
                                   for k, v in shaped.items()},
                   "jitter_ps": {k: v * 1e12 for k, v in table.items()}}, out)

    figures = {
        "jitter_ps": table["total"] * 1e12,
        "jitter_vco_ps": table["vco"] * 1e12,
        "jitter_pump_ps": table["pump"] * 1e12,
        "jitter_pfd_ps": table["pfd"] * 1e12,
        "jitter_div_ps": table["div"] * 1e12,
        "jitter_r1_ps": table["r1"] * 1e12,
        "jitter_adder_ps": table["adder"] * 1e12,
        "jitter_ref_ps": table["ref"] * 1e12,
        "jitter_time_domain_ps": time_domain * 1e12,
        "jitter_loop_sources_ps": integrated * 1e12,
        "time_domain_agreement_pct": agreement,
        "ref_noise_assumed_dbc_hz": REF_NOISE_DBC_HZ,
        "vco_free_running_dbc_hz_1mhz": free_dbc,
        "noise_bandwidth_mhz": linear.bandwidth(loop) / 1e6,
        "noise_kvco_ghz_per_v": kvco / 1e9,
        "noise_icp_ua": loop.icp * 1e6,
        "pump_on_ps": on_time * 1e12,
    }
    return figures

