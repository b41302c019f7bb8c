# Noise runs

import re
from pathlib import Path

import numpy as np

from peafly import spice, vco_char
from peafly.measure import MeasureError, crossings

SOURCE_OHMS = 200
EDGE_TIME = 20e-12
NOISE_SWEEP = "dec 5 5e3 20e9"

# Ring oscillator impulse sensitivity
START_TIME = 1.5e-9
KICK_CHARGE = 0.4e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 2         # whole cycles from one kick to the next
KICK_COUNT = 20
KICK_SETTLE = 1.0        # cycles after a kick before its edges count
ISF_MAX_STEP = 2e-12
BIAS_POINTS = 16
RING_NODES = [f"ring{k}" for k in range(8)]
HEADER_DEVICES = ("Nhead", "Nkeep")


# Netlist surgery

def subckt_lines(netlist, cell):
    """Lines of one subcircuit, continuation lines joined, from .subckt to .ends."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"subcircuit {cell} found {len(start)} times in {netlist}")
    for end in range(start[0], len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[start[0]:end + 1]
    raise MeasureError(f"subcircuit {cell} has no .ends")


def probe_cell(netlist, cell, ports, split=None):
    """Copy of a flat block named CELL_probe with internal nets brought out as extra ports.

    split maps a device name to (terminal, new net): that terminal moves onto a net of its
    own, which also becomes a port, so the device's current can be read alone."""
    lines = subckt_lines(netlist, cell)
    split = split or {}
    nets = set()
    out = []
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens and tokens[0] in split:
            terminal, net = split[tokens[0]]
            tokens[terminal] = net
            line = " ".join(tokens)
        if tokens and tokens[0][0] in "NnCcRr":
            nets.update(tokens[1:5 if tokens[0][0] in "Nn" else 3])
        out.append(line)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise MeasureError(f"{cell} has no net {', '.join(missing)}")
    moved = list(dict.fromkeys(net for _, net in split.values()))
    header = lines[0].split()
    header[1] = f"{cell}_probe"
    return "\n".join([" ".join(header + list(ports) + moved)] + out + [lines[-1]])


def block_nets(netlist, cell):
    """Every net of a flat block that is not a port."""
    lines = subckt_lines(netlist, cell)
    ports = set(lines[0].split()[2:])
    nets = []
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "NnCcRr":
            continue
        for net in tokens[1:5 if tokens[0][0] in "Nn" else 3]:
            if net not in ports and net not in nets and net not in ("0", "gnd"):
                nets.append(net)
    return nets


# Noise spectra

def read_spectrum(path, columns=1):
    """Frequency and one-sided densities squared (units squared per hertz) of a wrdata noise
    file written with wr_singlescale from ngspice's densities per root hertz."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing noise file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != columns + 1:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected {columns + 1} columns")
    freq = data[:, 0]
    if not (np.all(np.isfinite(data)) and freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise MeasureError(f"{path}: frequencies not rising or values not finite")
    if np.any(data[:, 1:] < 0):
        raise MeasureError(f"{path}: negative noise density")
    return freq, data[:, 1:] ** 2


def read_values(text, prefix):
    """Values printed as 'prefix_NAME = number' in a log, by NAME."""
    found = re.findall(rf"^{re.escape(prefix)}_(\w+)\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasureError(f"no {prefix} values in the log")
    try:
        return {name: float(value) for name, value in found}
    except ValueError as error:
        raise MeasureError(f"garbled {prefix} value: {error}") from None


def split_flicker(freq, density, white_from=1e9):
    """White level and flicker part of a one-sided density in units squared per hertz.

    The white level is the mean above white_from, where flicker has died away."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    high = freq >= white_from
    if np.count_nonzero(high) < 3:
        raise MeasureError(f"no points above {white_from:.3g} Hz for the white level")
    white = float(np.mean(density[high]))
    return white, np.clip(density - white, 0, None)


# Impulse sensitivity

def kick_times(first, period, count=KICK_COUNT, spacing=KICK_SPACING):
    """Kick centres that walk once through the cycle, one kick every spacing cycles and a
    count-th of a cycle. A spacing of whole cycles keeps the kicks on count distinct phases."""
    if int(spacing) != spacing or spacing < 1:
        raise MeasureError(f"kick spacing {spacing} is not a whole number of cycles")
    return first + np.arange(count) * period * (spacing + 1 / count)


def kick_pwl(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Triangular current pulses of the given charge, centred on each time."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def phase_shifts(edges, kicks, period, settle=KICK_SETTLE):
    """Delay that each kick leaves on a train of edges, in seconds and positive when late,
    with the fitted period and the rms residual of the fit.

    The edges are fitted as t0 + i T plus a step after each kick, leaving out the edges
    within settle cycles after each kick while the amplitude recovers."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 4 or kicks.size < 1:
        raise MeasureError("too few edges or kicks")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edges or kicks not in order")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > 0.25 * period):
        raise MeasureError("an edge is missing or extra in the train")

    # index every edge by whole cycles from the first
    index = np.round((edges - edges[0]) / period).astype(int)

    # drop edges that the kicks still disturb
    keep = np.ones(edges.size, dtype=bool)
    for t in kicks:
        keep &= ~((edges > t - KICK_WIDTH) & (edges < t + settle * period))
    # every stretch between kicks needs a clean edge
    after = edges[:, None] > kicks[None, :]
    stretch = np.count_nonzero(after, axis=1)
    counts = np.bincount(stretch[keep], minlength=kicks.size + 1)
    if np.any(counts < 1):
        raise MeasureError(f"no clean edge after {int(np.argmin(counts))} kicks")

    # least squares for t0, T and the steps
    design = np.column_stack([np.ones(edges.size), index, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    residual = edges[keep] - design @ solution
    return solution[2:], float(solution[1]), float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, kicks, period):
    """Where each kick lands in the cycle, 0 to 1 from the last rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    out = []
    for t in kicks:
        before = edges[edges <= t]
        if before.size == 0:
            raise MeasureError("a kick comes before the first edge")
        out.append(((t - before[-1]) / period) % 1.0)
    return np.array(out)


def isf_body(cfg, band, vctrl, kicks, stop, inject="ring0"):
    vdd = cfg["vdd"]
    outputs = " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"dv{k}" for k in range(8))
    ports = " ".join(RING_NODES) + " vring"
    bits = vco_char.band_bits(band)
    lines = [
        ".option method=trap",
        "",
        "* supply ramp, no initial conditions",
        f"Vdd vdd 0 pwl(0 0 {vco_char.RAMP_TIME:.3g} {vdd})",
        "",
        "* control voltage and band code through source resistances",
        f"Vctrl vctrl_source 0 {vctrl:.6g}",
        f"Rctrl vctrl_source vctrl {SOURCE_OHMS}",
        *[f"Vb{k} b{k}_source 0 {vdd * bit}\nRb{k} b{k}_source b{k} {SOURCE_OHMS}"
          for k, bit in enumerate(bits)],
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {outputs} {ports} vco_probe",
        "",
        "* charge kicks",
        f"Ikick 0 {inject} {kick_pwl(kicks)}",
        "",
        "* next-stage loads",
        *ring_loads(),
        "",
        f".tran 0.25p {stop:.6g} 0 {ISF_MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        f"wrdata isf.txt v(ph0) {' '.join(f'v({n})' for n in RING_NODES)} v(vring) v(vctrl)",
        ".endc",
    ]
    return "\n".join(lines)


def run_isf(cfg, netlist, band, vctrl, period, folder, count=KICK_COUNT):
    """One transient of the ring with count kicks into ring0; edges, kicks and node waves."""
    first = START_TIME + 3 * period
    kicks = kick_times(first, period, count)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    probe = Path(folder) / "vco_probe.spice"
    probe.parent.mkdir(parents=True, exist_ok=True)
    probe.write_text(probe_cell(netlist, "vco", RING_NODES + ["vring"]) + "\n")
    body = isf_body(cfg, band, vctrl, kicks, stop)
    where = spice.run(str(folder), f"Ring impulse sensitivity, band {band}", body, cfg,
                      includes=[probe], stop_time=stop)
    names = ["ph0", *RING_NODES, "vring", "vctrl"]
    wave = spice.read_wrdata(Path(where) / "isf.txt", names)
    return kicks, wave


def bias_points(wave, start, period, count=BIAS_POINTS):
    """Node voltages at count even instants across the cycle that begins at start."""
    times = start + np.arange(count) * period / count
    if times[-1] > wave["time"][-1] or start < wave["time"][0]:
        raise MeasureError("bias cycle lies outside the run")
    return [{n: float(np.interp(t, wave["time"], wave[n])) for n in wave if n != "time"}
            for t in times]


# Ring noise at frozen bias points

def ring_noise_body(cfg, band, points, parts):
    """Every ring node and the ring supply held at each bias point in turn, with the current
    noise into ring0 and the header's current noise, both read through unity-gain
    current-controlled sources. The header's drains are on their own held net. The share of
    each device in parts is written beside ring0's total, which ngspice keeps only when the
    noise command asks for a summary."""
    vdd = cfg["vdd"]
    outputs = " ".join(f"ph{k}" for k in range(8)) + " " + " ".join(f"dv{k}" for k in range(8))
    bits = vco_char.band_bits(band)
    first = points[0]
    lines = [
        "* supply, band code and control",
        f"Vdd vdd 0 {vdd}",
        *[f"Vb{k} b{k} 0 {vdd * bit}" for k, bit in enumerate(bits)],
        f"Vctl vctrl 0 dc {first['vctrl']:.6g} ac 1",
        "",
        f"Xvco vdd 0 vctrl b0 b1 b2 b3 {outputs} {' '.join(RING_NODES)} vring vhead vco_probe",
        *ring_loads(),
        "",
        "* held nodes",
        *[f"Vr{k} {node} 0 dc {first[node]:.6g}" for k, node in enumerate(RING_NODES)],
        f"Vrs vring 0 dc {first['vring']:.6g}",
        f"Vhd vhead 0 dc {first['vring']:.6g}",
        "",
        "* current sense",
        "Hring sring 0 Vr0 1",
        "Hhead shead 0 Vhd 1",
        "",
        ".control",
        "set wr_singlescale",
    ]
    for j, point in enumerate(points):
        lines += [f"alter vctl dc = {point['vctrl']:.6g}"]
        lines += [f"alter vr{k} dc = {point[node]:.6g}" for k, node in enumerate(RING_NODES)]
        lines += [f"alter vrs dc = {point['vring']:.6g}", f"alter vhd dc = {point['vring']:.6g}"]
        lines += [
            f"noise v(sring) vctl {NOISE_SWEEP} 1",
            "setplot previous",
            f"wrdata ring{j}.txt onoise_spectrum "
            + " ".join(f"onoise_n.xvco.{name.lower()}" for name in parts),
            f"noise v(shead) vctl {NOISE_SWEEP}",
            "setplot previous",
            f"wrdata head{j}.txt onoise_spectrum inoise_spectrum",
            "destroy all",
        ]
    lines += ["echo \"peafly_done = 1\"", ".endc"]
    return "\n".join(lines)


def channel_devices(netlist, cell, net):
    """Transistors of a block whose drain or source is on net."""
    lines = subckt_lines(netlist, cell)[1:-1]
    found = [name for name, drain, _, source in devices(lines) if net in (drain, source)]
    if not found:
        raise MeasureError(f"no transistor of {cell} has its channel on {net}")
    return found


def run_ring_noise(cfg, netlist, band, points, folder):
    """Current noise into ring0, with the share of each device whose channel is on ring0, and
    the header's noise referred to vctrl, at each bias point."""
    probe = Path(folder) / "vco_probe.spice"
    probe.parent.mkdir(parents=True, exist_ok=True)
    split = {name: (1, "vhead") for name in HEADER_DEVICES}
    probe.write_text(probe_cell(netlist, "vco", RING_NODES + ["vring"], split) + "\n")
    parts = channel_devices(netlist, "vco", RING_NODES[0])
    where = Path(spice.run(str(folder), "Ring noise at frozen bias points",
                           ring_noise_body(cfg, band, points, parts), cfg, includes=[probe]))
    text = (where / "ngspice.log").read_text(errors="replace")
    values = read_values(text, "peafly")
    if values.get("done") != 1:
        raise MeasureError("ring noise run did not finish its points")
    ring, shares, head, head_vctrl = [], [], [], []
    for j in range(len(points)):
        freq, density = read_spectrum(where / f"ring{j}.txt", 1 + len(parts))
        ring.append(density[:, 0])
        shares.append(density[:, 1:].T)
        freq_head, density = read_spectrum(where / f"head{j}.txt", 2)
        if not np.array_equal(freq, freq_head):
            raise MeasureError("noise sweeps differ between runs")
        head.append(density[:, 0])
        head_vctrl.append(density[:, 1])
    return {"freq": freq, "ring": np.array(ring), "head": np.array(head),
            "head_vctrl": np.array(head_vctrl), "parts": parts,
            "shares": np.transpose(np.array(shares), (1, 0, 2))}


# Pump and filter noise

PUMP_NODESET = ".nodeset v(xc.vbnup)=0.29 v(vbn)=0.32 v(vbp)=0.43 v(xc.dump)={v} v(xc.rx)={v}"


def pump_noise_body(cfg, vctrl, code):
    """Bias and pump at the lock voltage with UP and DN both on, as in the PFD's reset pulse.

    The currents with UP alone and DN alone are printed first, so a DC solve that lands on
    the bias's dead solution is caught."""
    vdd = cfg["vdd"]
    levels = {"up": vdd, "upb": 0, "dn": vdd, "dnb": 0, "en": vdd, "pre": 0, "enable": vdd}
    levels.update({f"icp{k}": vdd * ((code >> k) & 1) for k in range(5)})
    lines = [
        ".option itl1=500 rshunt=1e10",
        f"Vdd vdd 0 {vdd}",
        "",
        "* logic levels through source resistances",
        *[f"V{name} {name}_source 0 dc {value}\nR{name} {name}_source {name} {SOURCE_OHMS}"
          for name, value in levels.items()],
        "",
        "Xb vdd 0 enable vbn vbp bias",
        "Xc vdd 0 up upb dn dnb en icp0 icp1 icp2 icp3 icp4 pre vbn vbp vctrl cp",
        f"Vctl vctrl 0 dc {vctrl:.6g} ac 1",
        "Hout sout 0 Vctl 1",
        PUMP_NODESET.format(v=f"{vctrl:.4f}"),
        "",
        ".control",
        f"alter vdn dc = 0",
        f"alter vdnb dc = {vdd}",
        "op",
        "let pump_up = -i(vctl)",
        "echo \"peafly_up = $&pump_up\"",
        f"alter vdn dc = {vdd}",
        "alter vdnb dc = 0",
        "alter vup dc = 0",
        f"alter vupb dc = {vdd}",
        "op",
        "let pump_dn = i(vctl)",
        "echo \"peafly_dn = $&pump_dn\"",
        f"alter vup dc = {vdd}",
        "alter vupb dc = 0",
        "op",
        "let pump_both = -i(vctl)",
        "echo \"peafly_both = $&pump_both\"",
        "set wr_singlescale",
        f"noise v(sout) vctl {NOISE_SWEEP}",
        "setplot previous",
        "wrdata pump.txt onoise_spectrum",
        "echo \"peafly_done = 1\"",
        ".endc",
    ]
    return "\n".join(lines)


def run_pump_noise(cfg, vctrl, code, folder):
    """UP and DN currents alone, and the output current noise with both on, at vctrl."""
    where = Path(spice.run(str(folder), f"Pump noise at code {code}",
                           pump_noise_body(cfg, vctrl, code), cfg))
    values = read_values((where / "ngspice.log").read_text(errors="replace"), "peafly")
    if values.get("done") != 1:
        raise MeasureError("pump noise run did not finish")
    freq, density = read_spectrum(where / "pump.txt")
    return {"freq": freq, "current": density[:, 0], "up": values["up"], "dn": values["dn"],
            "both": values["both"]}


def filter_noise_body():
    """The filter alone, read at vctrl, where R1's noise reaches the oscillator with the
    pump's output open."""
    return "\n".join([
        "Xf vctrl 0 lpf",
        "Iin 0 vctrl dc 0 ac 1",
        "Rbig vctrl 0 1e15",
        ".control",
        "set wr_singlescale",
        f"noise v(vctrl) iin {NOISE_SWEEP}",
        "setplot previous",
        "wrdata filter.txt onoise_spectrum",
        "echo \"peafly_done = 1\"",
        ".endc",
    ])


def run_filter_noise(cfg, folder):
    where = Path(spice.run(str(folder), "Filter noise", filter_noise_body(), cfg))
    values = read_values((where / "ngspice.log").read_text(errors="replace"), "peafly")
    if values.get("done") != 1:
        raise MeasureError("filter noise run did not finish")
    freq, density = read_spectrum(where / "filter.txt")
    return {"freq": freq, "vctrl": density[:, 0]}


# Edge jitter of logic paths

SUPPLIES = ("vdd", "vss", "0", "gnd")


def devices(lines):
    """Drain, gate and source nets of every transistor line of a block."""
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "Nn" and len(tokens) >= 5:
            out.append((tokens[0], tokens[1], tokens[2], tokens[3]))
    return out


def trace_chain(lines, edges, end_net, end_time, stop_nets=(), max_lag=60e-12):
    """Nets whose crossings led to the crossing of end_net at end_time, input first.

    edges maps a net to its crossing times. From each net the step goes back to the gate
    or channel neighbour of its devices that crossed last before it, within max_lag, and
    ends at a net of stop_nets or where no neighbour crossed."""
    parts = devices(lines)
    chain = [(end_net, end_time)]
    net, time = end_net, end_time
    for _ in range(64):
        if net in stop_nets:
            break
        neighbours = set()
        for _, drain, gate, source in parts:
            if net == drain:
                neighbours.update((gate, source))
            elif net == source:
                neighbours.update((gate, drain))
        neighbours -= set(SUPPLIES) | {net} | {n for n, _ in chain}
        best = None
        for other in neighbours:
            times = np.asarray(edges.get(other, []), dtype=float)
            times = times[(times < time) & (times > time - max_lag)]
            if times.size and (best is None or times.max() > best[1]):
                best = (other, float(times.max()))
        if best is None:
            break
        chain.append(best)
        net, time = best
    else:
        raise MeasureError(f"chain from {end_net} does not end")
    return chain[::-1]


def slope_at(time, wave, at):
    """dV/dt of a waveform at a time, from the samples either side."""
    time = np.asarray(time, dtype=float)
    k = int(np.searchsorted(time, at))
    if k <= 0 or k >= time.size:
        raise MeasureError("crossing at the edge of the run")
    return float((wave[k] - wave[k - 1]) / (time[k] - time[k - 1]))


def frozen_noise_body(cfg, cell, ports, nets, points, sense):
    """A block with every port and net held at the values of each point in turn; the current
    noise into each sensed net is read through a unity-gain current-controlled source.

    points is a list of (net to sense, {net: volts}). Net names are prefixed with n_ so that
    a block's port names cannot meet the deck's own."""
    everything = list(ports) + list(nets)
    index = {net: k for k, net in enumerate(everything)}
    first = points[0][1]
    lines = [f"X{cell} " + " ".join("0" if n in ("vss", "0") else f"n_{n}" for n in ports)
             + " " + " ".join(f"n_{n}" for n in nets) + f" {cell}_probe"]
    for net in everything:
        if net in ("vss", "0"):
            continue
        lines.append(f"Vh{index[net]} n_{net} 0 dc {first[net]:.6g}")
    for net in sense:
        lines.append(f"Hs{index[net]} s{index[net]} 0 Vh{index[net]} 1")
    lines += ["Vin nin 0 dc 0 ac 1", "Rin nin 0 1k", ".control", "set wr_singlescale"]
    for j, (net, values) in enumerate(points):
        for other in everything:
            if other not in ("vss", "0"):
                lines.append(f"alter vh{index[other]} dc = {values[other]:.6g}")
        lines += [
            "op",
            f"let bias{j} = i(vh{index[net]})",
            f"echo \"peafly_bias{j} = $&bias{j}\"",
            f"noise v(s{index[net]}) vin {NOISE_SWEEP}",
            "setplot previous",
            f"wrdata point{j}.txt onoise_spectrum",
        ]
    lines += ["echo \"peafly_done = 1\"", ".endc"]
    return "\n".join(lines)


def run_frozen_noise(cfg, netlist, cell, points, folder):
    """Current noise and charging current at each (net, values) point of a flat block."""
    lines = subckt_lines(netlist, cell)
    ports = lines[0].split()[2:]
    nets = block_nets(netlist, cell)
    probe = Path(folder) / f"{cell}_probe.spice"
    probe.parent.mkdir(parents=True, exist_ok=True)
    probe.write_text(probe_cell(netlist, cell, nets) + "\n")
    sense = sorted({net for net, _ in points})
    body = frozen_noise_body(cfg, cell, ports, nets, points, sense)
    where = Path(spice.run(str(folder), f"{cell} at frozen switching points", body, cfg,
                           includes=[probe]))
    values = read_values((where / "ngspice.log").read_text(errors="replace"), "peafly")
    if values.get("done") != 1:
        raise MeasureError(f"{cell} frozen noise run did not finish its points")
    out = []
    for j in range(len(points)):
        freq, density = read_spectrum(where / f"point{j}.txt")
        out.append({"freq": freq, "current_noise": density[:, 0], "current": values[f"bias{j}"]})
    return out


def edge_noise(current, white, flicker, slope, vdd):
    """Timing noise of one node's edge: white variance in s^2 and flicker density in s^2/Hz.

    Noise current charges the node from the start of its swing until it crosses mid-supply,
    a window of (vdd/2)/slope, and the crossing moves by that charge over the charging
    current."""
    if not current or not slope:
        raise MeasureError("no charging current or slope at the crossing")
    window = 0.5 * vdd / abs(slope)
    variance = 0.5 * white * window / current ** 2
    return variance, np.asarray(flicker) * (window / current) ** 2


def junctions(fins):
    """Junction geometry of a bench device, from the aj and pj functions of the ip files."""
    return f"asej={{aj({fins})}} adej={{aj({fins})}} psej={{pj({fins})}} pdej={{pj({fins})}}"


def inverter_load(name, net, fins=2):
    """An inverter's input on net as its next stage, with its output's wire load."""
    return [f"Nl{name}p l_{name} {net} vdd vdd pmos_lvt l=20n nfin={fins} {junctions(fins)}",
            f"Nl{name}n l_{name} {net} 0 0 nmos_lvt l=20n nfin={fins} {junctions(fins)}",
            f"Cw{name} {net} 0 {{wire_cap}}",
            f"Cwl{name} l_{name} 0 {{wire_cap}}"]


def ring_loads():
    """Next-stage inputs on every phase and divider output of the ring."""
    lines = []
    for name in [f"ph{k}" for k in range(8)] + [f"dv{k}" for k in range(8)]:
        lines += inverter_load(name, name)
    return lines


def phase_driver_lines(freq, vdd, names):
    """Eight phases at freq with real edges: sines through a source resistance, squared by
    an inverter and driven by a buffer like the ring's own."""
    lines = []
    for k, name in enumerate(names):
        lines += [
            f"Vph{k} sine{k} 0 sin({vdd / 2} {vdd / 2} {freq:.6g} 0 0 {-45 * k})",
            f"Rph{k} sine{k} square{k} {SOURCE_OHMS}",
            f"Nsp{k} drive{k} square{k} vdd vdd pmos_lvt l=20n nfin=2 {junctions(2)}",
            f"Nsn{k} drive{k} square{k} 0 0 nmos_lvt l=20n nfin=2 {junctions(2)}",
            f"Nbp{k} {name} drive{k} vdd vdd pmos_lvt l=20n nfin=2 {junctions(2)}",
            f"Nbn{k} {name} drive{k} 0 0 nmos_lvt l=20n nfin=2 {junctions(2)}",
            f"Csq{k} square{k} 0 {{wire_cap}}",
            f"Cdr{k} drive{k} 0 {{wire_cap}}",
            f"Cph{k} {name} 0 {{wire_cap}}",
        ]
    return lines


def probe_list(netlist, cell, instance, connections):
    """Bench-level names of every port and net of one instance, and their block names."""
    lines = subckt_lines(netlist, cell)
    ports = lines[0].split()[2:]
    if len(ports) != len(connections):
        raise MeasureError(f"{cell} has {len(ports)} ports, {len(connections)} connected")
    block = [p for p in ports if p != "vss"] + block_nets(netlist, cell)
    bench = [connections[ports.index(p)] for p in ports if p != "vss"]
    bench += [f"{instance}.{n}" for n in block_nets(netlist, cell)]
    return block, bench


def switching_points(netlist, cell, wave, names, output, edge_time, inputs, vdd):
    """Frozen points along the chain that led to one output edge, with each net's slope.

    wave holds the run's columns under block names (names lists them). The chain's input
    nets, driven from outside the block, are left out."""
    lines = subckt_lines(netlist, cell)
    time = wave["time"]
    edges = {}
    for name in names:
        edges[name] = np.concatenate([crossings(time, wave[name], vdd / 2, "rise"),
                                      crossings(time, wave[name], vdd / 2, "fall")])
    chain = trace_chain(lines[1:-1], edges, output, edge_time, stop_nets=inputs)
    points = []
    for net, at in chain:
        if net in inputs:
            continue
        values = {name: float(np.interp(at, time, wave[name])) for name in names}
        values["vss"] = 0.0
        points.append({"net": net, "time": at, "values": values,
                       "slope": slope_at(time, wave[net], at)})
    if not points:
        raise MeasureError(f"no switching nets found before {output} at {edge_time:.4g} s")
    return chain, points


def chain_jitter(cfg, netlist, cell, points, folder):
    """White edge variance (s^2) and flicker timing density (s^2/Hz) of a chain of nets."""
    results = run_frozen_noise(cfg, netlist, cell, [(p["net"], p["values"]) for p in points],
                               folder)
    variance = 0.0
    flicker = 0.0
    rows = []
    for point, result in zip(points, results):
        white, flick = split_flicker(result["freq"], result["current_noise"])
        var, fl = edge_noise(result["current"], white, flick, point["slope"], cfg["vdd"])
        variance += var
        flicker = flicker + fl
        rows.append((point["net"], result["current"], point["slope"], np.sqrt(var)))
    return variance, flicker, results[0]["freq"], rows


# PFD, divider and adder runs

PFD_PORTS = ["vdd", "0", "ref", "fb", "guard", "up", "upb", "dn", "dnb"]
PFD_START = 0.4e-9
PFD_STOP = 0.75e-9
LOGIC_STEP = 1e-12
# A 4 ps step moved the adder's edge noise by 5 % against 3 ps at ss, and halves the run.
ADDER_STEP = 4e-12
DIVIDER_STEP = 3e-12

# The fb edge passes the same clock select, fb flop and driver at every ratio, so the
# divider runs at N = 8, which halves its transient against N = 16.
DIVIDER_RATIO = 8
ADDER_RELEASE = 0.8e-9
# The adder's first output edge after its reset comes 1.17 ns after rstb at ss with 0.30 fF
# on every net, against about 0.5 ns at 0.15 fF, so a run that ends without it is run
# again to the later stop.
ADDER_STOPS = (1.75e-9, 2.75e-9)
ADDER_FREQ = 16
OUT_LOAD = 20e-15


def write_waves(names):
    return "wrdata waves.txt " + " ".join(f"v({n})" for n in names)


def pfd_body(cfg, vctrl, code, bench_names):
    """PFD with ref and fb rising together, as in lock, into the pump's switches."""
    vdd = cfg["vdd"]
    pulse = f"pulse(0 {vdd} {PFD_START:.6g} {EDGE_TIME:.3g} {EDGE_TIME:.3g} 2n 4n)"
    levels = {"en": vdd, "pre": 0, "enable": vdd}
    levels.update({f"icp{k}": vdd * ((code >> k) & 1) for k in range(5)})
    idle = ([f"v(xpfd.{n})={vdd}" for n in ("ru", "fu", "ra", "fa", "ux", "dx", "bothb", "gb")]
            + [f"v(xpfd.{n})=0" for n in ("rst", "uw", "dw", "any", "anyd")])
    return "\n".join([
        ".option method=trap itl1=500 rshunt=1e10",
        f"Vdd vdd 0 {vdd}",
        "",
        "* reference and divided clock with real edges",
        f"Vref refs 0 {pulse}",
        f"Rref refs ref {SOURCE_OHMS}",
        f"Vfb fbs 0 {pulse}",
        f"Rfb fbs fb {SOURCE_OHMS}",
        f"Vguard guards 0 0",
        f"Rguard guards guard {SOURCE_OHMS}",
        "Xpfd vdd 0 ref fb guard up upb dn dnb pfd",
        *[f"Cw{n} {n} 0 {{wire_cap}}" for n in ("up", "upb", "dn", "dnb")],
        "",
        "* the pump as the load, held at the lock voltage",
        *[f"V{name} {name}_source 0 dc {value}\nR{name} {name}_source {name} {SOURCE_OHMS}"
          for name, value in levels.items()],
        "Xb vdd 0 enable vbn vbp bias",
        "Xc vdd 0 up upb dn dnb en icp0 icp1 icp2 icp3 icp4 pre vbn vbp vctrl cp",
        f"Vctl vctrl 0 {vctrl:.6g}",
        PUMP_NODESET.format(v=f"{vctrl:.4f}"),
        "",
        "* Hold the PFD at idle through the DC solve. A nodeset alone let it land with DN on",
        "* at ss and 0.30 fF, where no DN edge follows the inputs.",
        ".ic " + " ".join(idle),
        "",
        f".tran 0.25p {PFD_STOP:.6g} 0 {LOGIC_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        write_waves(bench_names),
        ".endc",
    ])


def single_pulse(time, wave, level, start, name):
    """Rise and fall of the one pulse of an output after start. The output must stay low
    from the beginning of the run to start, and then rise exactly once and fall once."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    rise = crossings(time, wave, level, "rise")
    fall = crossings(time, wave, level, "fall")
    early = np.count_nonzero(rise <= start) + np.count_nonzero(fall <= start)
    if wave[0] >= level or early:
        raise MeasureError(f"{name}: not idle before the inputs ({early} edges before "
                           f"{start:.3g} s)")
    if rise.size != 1 or fall.size != 1 or fall[0] < rise[0]:
        raise MeasureError(f"{name}: {rise.size} rising and {fall.size} falling edges")
    return float(rise[0]), float(fall[0])


def run_pfd(cfg, netlist, vctrl, code, folder):
    """UP and DN pulse widths in lock and the switching points of their rising edges."""
    vdd = cfg["vdd"]
    block, bench = probe_list(netlist, "pfd", "xpfd", PFD_PORTS)
    where = Path(spice.run(str(folder), "PFD in lock", pfd_body(cfg, vctrl, code, bench), cfg,
                           stop_time=PFD_STOP))
    wave = spice.read_wrdata(where / "waves.txt", block)
    out = {"chains": []}
    for output, source in (("up", "ref"), ("dn", "fb")):
        rise, fall = single_pulse(wave["time"], wave[output], vdd / 2, PFD_START, f"PFD {output}")
        out[f"{output}_width"] = fall - rise
        chain, points = switching_points(netlist, "pfd", wave, block, output, rise,
                                         (source,), vdd)
        if chain[0][0] != source:
            raise MeasureError(f"PFD {output} chain starts at {chain[0][0]}, not {source}")
        out["chains"].append(points)
    return out


def run_divider(cfg, netlist, freq, folder):
    """The divider from phases at freq, released on a reference edge; the switching points
    of the fb edge that follows."""
    from benches import div as div_bench

    vdd = cfg["vdd"]
    period = 1 / freq
    ref, restart, ratio_bits, plan, stop = div_bench.schedule([(DIVIDER_RATIO, 0.3)], period, vdd, 0)
    connections = ["vdd", "0", *[f"dv{k}" for k in range(8)], *[f"n{k}" for k in range(5)],
                   "restart", "ref", "fb", "ctlclk"]
    block, bench = probe_list(netlist, "div", "xdiv", connections)
    lines = [
        ".option method=trap",
        f"Vdd vdd 0 pwl(0 0 {div_bench.RAMP:.3g} {vdd})",
        *phase_driver_lines(freq, vdd, [f"dv{k}" for k in range(8)]),
        f"Vref ref_source 0 {ref.text(stop)}",
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Vrestart restart_source 0 {restart.text(stop)}",
        f"Rrestart restart_source restart {SOURCE_OHMS}",
        *[f"Vn{bit} n{bit}_source 0 {source.text(stop)}\nRn{bit} n{bit}_source n{bit} {SOURCE_OHMS}"
          for bit, source in enumerate(ratio_bits)],
        "Xdiv " + " ".join(connections) + " div",
        "",
        "* next stages: PFD input and the controller's clock buffer",
        *inverter_load("fb", "fb"),
        *inverter_load("ck", "ctlclk"),
        f".tran 0.5p {stop:.6e} 0 {DIVIDER_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        spice.end_marker(),
        write_waves(bench),
        ".endc",
    ]
    where = Path(spice.run(str(folder), f"Divider edge at N = {DIVIDER_RATIO}", "\n".join(lines), cfg,
                           stop_time=stop))
    wave = spice.read_wrdata(where / "waves.txt", block)
    rise = crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    rise = rise[rise > plan[0]["release"]]
    if rise.size < 1:
        raise MeasureError("no fb edge after the release")
    inputs = tuple(f"dv{k}" for k in range(8)) + ("ref", "restart")
    chain, points = switching_points(netlist, "div", wave, block, "fb", float(rise[-1]),
                                     inputs, vdd)
    if chain[0][0] not in inputs:
        raise MeasureError(f"fb chain starts at {chain[0][0]}, not at a phase")
    return points


def run_adder(cfg, netlist, freq, folder):
    """Adder and output buffer at FREQ 16 from phases at freq; the switching points of the
    first rising output edge after reset, through the buffer and back into the adder."""
    vdd = cfg["vdd"]
    phases = [f"ph{k}" for k in range(8)]
    fa_conn = ["vdd", "0", "rstb", *phases, *[f"f{k}" for k in range(7)],
               *[f"d{k}" for k in range(3)], "load", "ack", "clk", "out"]
    buf_conn = ["vdd", "0", "clk", "out"]
    fa_block, fa_bench = probe_list(netlist, "fa", "xfa", fa_conn)
    buf_block, buf_bench = probe_list(netlist, "outbuf", "xout", buf_conn)
    words = {f"f{k}": vdd * ((ADDER_FREQ >> k) & 1) for k in range(7)}
    words.update({f"d{k}": 0.0 for k in range(3)})
    words["load"] = 0.0
    lines = [
        ".option method=trap",
        f"Vdd vdd 0 pwl(0 0 100p {vdd})",
        *phase_driver_lines(freq, vdd, phases),
        "",
        "* reset, load and words from logic drivers",
        f"Vrst rstb_source 0 pwl(0 0 {ADDER_RELEASE:.6g} 0 {ADDER_RELEASE + EDGE_TIME:.6g} {vdd})",
        f"Rrst rstb_source rstb {SOURCE_OHMS}",
        *[f"V{name} {name}_source 0 {value}\nR{name} {name}_source {name} {SOURCE_OHMS}"
          for name, value in words.items()],
        "Xfa " + " ".join(fa_conn) + " fa",
        "Xout " + " ".join(buf_conn) + " outbuf",
        "",
        "* clock tree root and the register block's ack input",
        f"Cout out 0 {OUT_LOAD:.6g}",
        *inverter_load("ack", "ack", fins=1),
        "Cwclk clk 0 {wire_cap}",
    ]
    names = list(dict.fromkeys(fa_bench + buf_bench))
    for k, stop in enumerate(ADDER_STOPS):
        name = str(folder) if k == 0 else f"{folder}_to{stop * 1e9:.2f}ns"
        deck = lines + [f".tran 1p {stop:.6g} 0 {ADDER_STEP:.3g}", ".control", "set wr_singlescale",
                        "run", spice.end_marker(), write_waves(names), ".endc"]
        where = Path(spice.run(name, "Adder and buffer edge at FREQ 16", "\n".join(deck), cfg,
                               stop_time=stop))
        raw = spice.read_wrdata(where / "waves.txt", names)
        rise = crossings(raw["time"], raw["out"], vdd / 2, "rise")
        rise = rise[rise > ADDER_RELEASE + 0.3e-9]
        if rise.size:
            break
    else:
        raise MeasureError(f"no output edge after the release by {ADDER_STOPS[-1]:.3g} s")
    buf_wave = {"time": raw["time"], **{b: raw[n] for b, n in zip(buf_block, buf_bench)}}
    fa_wave = {"time": raw["time"], **{b: raw[n] for b, n in zip(fa_block, fa_bench)}}
    chain, buf_points = switching_points(netlist, "outbuf", buf_wave, buf_block, "out",
                                         float(rise[0]), ("in",), vdd)
    if chain[0][0] != "in":
        raise MeasureError(f"buffer chain starts at {chain[0][0]}")
    chain, fa_points = switching_points(netlist, "fa", fa_wave, fa_block, "clk", chain[0][1],
                                        tuple(phases), vdd)
    if chain[0][0] not in phases:
        raise MeasureError(f"adder chain starts at {chain[0][0]}, not at a phase")
    return fa_points, buf_points
