# Phase noise and jitter estimate

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop as linear                     # noqa: E402
from model import noise                              # noqa: E402
from peafly import cp_measure, noise_runs, spice, vco_char   # noqa: E402
from peafly.measure import MeasureError, crossings   # noqa: E402
from peafly.spice import figure, progress            # noqa: E402

F_VCO = 4.0e9
RATIO = 16
FREQ_WORD = 16
F_OUT = 8 * F_VCO / FREQ_WORD
KVCO_STEP = 0.02
BANDWIDTH = 10e6

# The reference is taken as a clean crystal source with a flat phase noise floor at this
# level at 250 MHz. It is a stated assumption, not a simulated figure.
REF_NOISE_DBC_HZ = -150.0

# Time-domain check: reference cycles, seed and the agreement it must reach
TIME_CYCLES = 2 ** 16
TIME_SEED = 20261220
TIME_TOLERANCE = 0.2


def plant_value(plant, key):
    if plant is None:
        return None
    value = plant.get(key) if isinstance(plant, dict) else getattr(plant, key, None)
    return None if value is None else value


def operating_point(cfg, plant):
    """Band and control voltage at 4 GHz, from the plant or from a short search."""
    band, vlock = plant_value(plant, "band"), plant_value(plant, "vlock")
    if band is not None and vlock is not None:
        progress(f"band {band} and vctrl {vlock:.4f} V from the plant")
        return int(band), float(vlock)
    return vco_char.find_vctrl(cfg, F_VCO, Path(cfg["dir"]) / "find")


def ring_sources(cfg, band, vlock):
    """Free-running ring: the impulse sensitivity from kicks, and each node's noise at
    frozen bias points across the cycle."""
    vdd = cfg["vdd"]
    netlist = cfg["netlist"]
    folder = Path(cfg["dir"])
    kicks, wave = noise_runs.run_isf(cfg, netlist, band, vlock, 1 / F_VCO, folder / "isf")
    edges = crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    edges = edges[edges > noise_runs.START_TIME - noise_runs.KICK_SPACING / F_VCO]
    guess = float(np.median(np.diff(edges)))
    shifts, period, residual = noise_runs.phase_shifts(edges, kicks, guess)
    phases = noise_runs.kick_phases(edges, kicks, period)
    progress(f"ring at {1e-9 / period:.4f} GHz, {kicks.size} kicks of "
             f"{noise_runs.KICK_CHARGE * 1e15:.2f} fC, shifts {shifts.min() * 1e15:.0f} to "
             f"{shifts.max() * 1e15:.0f} fs, fit residual {residual * 1e15:.2f} fs")

    # bias points over the clean cycle before the first kick
    start = edges[edges < kicks[0] - period][-1]
    points = noise_runs.bias_points(wave, start, period)
    ring = noise_runs.run_ring_noise(cfg, netlist, band, points, folder / "ring_noise")
    h = noise.effective_sensitivity(phases, shifts, noise_runs.KICK_CHARGE, period, len(points))
    whites, flickers = [], []
    for density in ring["ring"]:
        white, flicker = noise_runs.split_flicker(ring["freq"], density)
        whites.append(white)
        flickers.append(flicker)
    gamma_ratio = abs(np.mean(h)) / np.sqrt(np.mean(h ** 2))
    progress(f"sensitivity rms {np.sqrt(np.mean(h ** 2)):.3g} rad/C, mean {np.mean(h):.3g} rad/C "
             f"(ratio {gamma_ratio:.3f}), node white noise {np.min(whites):.3g} to "
             f"{np.max(whites):.3g} A^2/Hz")
    return {"freq": ring["freq"], "period": period, "sensitivity": h, "white": np.array(whites),
            "flicker": np.array(flickers), "header_vctrl": np.mean(ring["head_vctrl"], axis=0),
            "phases": phases, "shifts": shifts, "gamma_ratio": gamma_ratio}


def measure_kvco(cfg, band, vlock, f_lock):
    """Gain magnitude in Hz/V from a short run just above the lock voltage."""
    above = vco_char.measure(cfg, band, [vlock + KVCO_STEP], Path(cfg["dir"]) / "kvco")[0]
    return abs(above - f_lock) / KVCO_STEP


def loop_at_corner(cfg, plant, band, vlock, kvco, folder):
    """Pump code, pump noise and the linear loop at N = 16."""
    code = plant_value(plant, "code")
    if code is None:
        icp = linear.icp_for_bandwidth(kvco, RATIO, BANDWIDTH, 17.5e3 * cfg["res_scale"],
                                       5.0e-12 * cfg["cap_scale"], 0.17e-12 * cfg["cap_scale"])
        code = int(np.clip(round(icp / cp_measure.UNIT_CURRENT), 1, 31))
    pump = noise_runs.run_pump_noise(cfg, vlock, int(code), folder / "pump_noise")
    for name in ("up", "dn"):
        cp_measure.check_code_current(pump[name], int(code))
    icp = plant_value(plant, "icp") or 0.5 * (pump["up"] + pump["dn"])
    loop = linear.Loop(float(icp), float(kvco), RATIO, 17.5e3 * cfg["res_scale"],
                       5.0e-12 * cfg["cap_scale"], 0.17e-12 * cfg["cap_scale"])
    progress(f"code {code}: UP {pump['up'] * 1e6:.2f} uA, DN {pump['dn'] * 1e6:.2f} uA, "
             f"bandwidth {linear.bandwidth(loop) / 1e6:.2f} MHz, "
             f"phase margin {linear.phase_margin(loop):.1f} deg")
    return int(code), loop, pump


def jitter_figures(cfg, plant=None):
    """Noise runs at this corner and the jitter estimate at the 2 GHz output, in ps.

    plant may carry band, vlock (V), kvco (Hz/V), code and icp (A) of the loop at N = 16;
    whatever it lacks is measured here."""
    vdd = cfg["vdd"]
    folder = Path(cfg["dir"])
    netlist = cfg["netlist"]
    band, vlock = operating_point(cfg, plant)

    # oscillator
    ring = ring_sources(cfg, band, vlock)
    f_lock = 1 / ring["period"]
    kvco = plant_value(plant, "kvco") or measure_kvco(cfg, band, vlock, f_lock)
    progress(f"Kvco {kvco / 1e9:.3f} GHz/V at {vlock:.4f} V")

    # pump, filter and loop
    code, loop, pump = loop_at_corner(cfg, plant, band, vlock, kvco, folder)
    filt = noise_runs.run_filter_noise(cfg, folder / "filter_noise")

    # PFD edges and the pump's on-time
    pfd = noise_runs.run_pfd(cfg, netlist, vlock, code, folder / "pfd")
    on_time = 0.5 * (pfd["up_width"] + pfd["dn_width"])
    duty = on_time / linear.T_REF
    pfd_var, pfd_flicker = 0.0, 0.0
    for k, points in enumerate(pfd["chains"]):
        var, flick, freq_pfd, rows = noise_runs.chain_jitter(cfg, netlist, "pfd", points,
                                                             folder / f"pfd_noise{k}")
        pfd_var += var
        pfd_flicker = pfd_flicker + flick
        progress("PFD chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    progress(f"pump on {on_time * 1e12:.1f} ps a cycle (duty {duty * 100:.2f} %)")

    # divider and adder edges
    div_points = noise_runs.run_divider(cfg, netlist, f_lock, folder / "div")
    div_var, div_flicker, _, rows = noise_runs.chain_jitter(cfg, netlist, "div", div_points,
                                                            folder / "div_noise")
    progress("divider chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    fa_points, buf_points, _ = noise_runs.run_adder(cfg, netlist, f_lock, folder / "adder")
    fa_var, fa_flicker, _, rows = noise_runs.chain_jitter(cfg, netlist, "fa", fa_points,
                                                          folder / "fa_noise")
    progress("adder chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))
    buf_var, buf_flicker, _, rows = noise_runs.chain_jitter(cfg, netlist, "outbuf", buf_points,
                                                            folder / "outbuf_noise")
    progress("buffer chain " + ", ".join(f"{n} {s * 1e15:.1f} fs" for n, _, _, s in rows))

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
    ring_only = noise.rms_jitter(freq, noise.closed_loop(
        freq, loop, f_lock, {"ring": ("oscillator", vco_ring)})["ring"])
    progress(f"oscillator: ring nodes {ring_only * 1e12:.3f} ps, header "
             f"{np.sqrt(max(table['vco'] ** 2 - ring_only ** 2, 0)) * 1e12:.3f} ps")

    # free-running phase noise at 1 MHz, for reference
    at_1mhz = int(np.argmin(np.abs(freq - 1e6)))
    free_dbc = 10 * np.log10((vco_ring + vco_header)[at_1mhz] / 2)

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
        "ref_noise_assumed_dbc_hz": REF_NOISE_DBC_HZ,
        "vco_free_running_dbc_hz_1mhz": free_dbc,
        "noise_bandwidth_mhz": linear.bandwidth(loop) / 1e6,
        "noise_kvco_ghz_per_v": kvco / 1e9,
        "noise_icp_ua": loop.icp * 1e6,
        "pump_on_ps": on_time * 1e12,
    }
    return figures


def main():
    cfg = spice.corner()
    progress(f"corner {cfg['name']}: jitter estimate from simulated sensitivities and device "
             f"noise, N = {RATIO}, FREQ = {FREQ_WORD}")
    figures = jitter_figures(cfg)
    for name, value in figures.items():
        figure(name, value)


if __name__ == "__main__":
    spice.bench_main(main, "noise")
