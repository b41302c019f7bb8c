# Power bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.loop import bits, logic_sources, ref_pwl, F_REF, T_REF   # noqa: E402
from peafly import measure, spice, vco_char                         # noqa: E402
from peafly.spice import figure, progress                           # noqa: E402

RATIO = 16
FREQ = 16
ICP_CODE = 8
WINDOW = 2 * T_REF


def main():
    cfg = spice.corner()
    vdd = cfg["vdd"]
    target = RATIO * F_REF
    band, vctrl = vco_char.find_vctrl(cfg, target, cfg["dir"] / "find")
    progress(f"band {band}, vctrl {vctrl:.3f} V for {target/1e9:.2f} GHz")

    start = 1.0e-9
    refs = start + T_REF * np.arange(4)
    stop = start + T_REF + WINDOW
    names = ([f"b{i}" for i in range(4)], [f"n{i}" for i in range(5)], [f"icp{i}" for i in range(5)],
             [f"f{i}" for i in range(7)], [f"d{i}" for i in range(3)])
    values = (bits(band, 4), bits(RATIO, 5), bits(ICP_CODE, 5), bits(FREQ, 7), bits(0, 3))
    sources = "\n".join(logic_sources(n, v, vdd) for n, v in zip(names, values))
    body = f"""
.include {ROOT / 'ip' / 'peafly.spice'}
Vdd vdd 0 PWL(0 0 200p {vdd})
Vref refs 0 PWL({ref_pwl(refs, vdd, stop)})
Rref refs ref 200
Xip vdd 0 enable ref pump_en preset guard restart {' '.join(names[0])} {' '.join(names[1])}
+ {' '.join(names[2])} rstb {' '.join(names[3])} {' '.join(names[4])} load ack clk_out vctrl fb ctlclk peafly
Venable enable 0 {vdd}
Vguard guard 0 {vdd}
Vpreset preset 0 0
Vrestart restart 0 PWL(0 {vdd} 0.5n {vdd} 0.515n 0)
Vpump pump_en 0 PWL(0 0 {start + 0.4e-9} 0 {start + 0.415e-9} {vdd})
Vrstb rstb 0 PWL(0 0 1.6n 0 1.615n {vdd})
Vload load 0 0
{sources}
Cload clk_out 0 20f
.ic v(vctrl)={vctrl}
.option method=trap minbreak=1e-14
.tran 1p {stop:.6e} 0 2p
.control
set wr_singlescale
run
wrdata power.txt i(Vdd) v(clk_out) v(xip.ph0)
{spice.end_marker()}
.endc
"""
    folder = spice.run("power", "Supply power of the whole IP", body, cfg, stop_time=stop)
    wave = spice.read_wrdata(folder / "power.txt", ["idd", "clk", "ph0"])
    t = wave["time"]
    inside = t >= stop - WINDOW
    # trapezoidal mean of the supply current over the last two reference periods
    current = -np.trapezoid(wave["idd"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    f_vco = measure.frequency(t, wave["ph0"], vdd / 2, after=stop - WINDOW)
    f_out = measure.frequency(t, wave["clk"], vdd / 2, after=stop - WINDOW)
    progress(f"VCO {f_vco/1e9:.3f} GHz, output {f_out/1e9:.3f} GHz, supply {current*1e3:.3f} mA")
    if abs(f_out - f_vco * 8 / FREQ) > 0.02 * f_out:
        raise measure.MeasureError(f"output at {f_out/1e9:.3f} GHz, not 8 f_VCO/FREQ")
    figure("total_mw", current * vdd * 1e3)
    figure("vco_ghz", f_vco / 1e9)
    figure("out_ghz", f_out / 1e9)


if __name__ == "__main__":
    spice.bench_main(main, "power")
