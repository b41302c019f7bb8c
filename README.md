# peafly

peafly is clock-generator IP for dynamic frequency scaling on an ASAP7 SoC. An integer-N charge-pump PLL locks a four-stage pseudo-differential ring oscillator to a 250 MHz reference at N·250 MHz (N = 8 to 16, so 2 to 4 GHz), and the ring's eight phases feed a two-path flying adder that makes f_out = 8·f_VCO/FREQ (FREQ = 16 to 64, so 0.25 to 2 GHz) at the duty of the flying adder's duty table. A new FREQ or Dmode word is taken on the adder's own clock and reaches the new period within two output cycles.

Every analog block is a hand-written transistor netlist on the kit's low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) at 0.7 V, and the controller is SystemVerilog. The design is pre-layout, so every circuit figure below comes from the schematic with estimated wire loads and junction capacitance, and the loop's dynamics, relock and jitter come from the Python model, whose parameters are measured from the blocks at the same corner.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ──ph0..ph7──► fa ──► outbuf ──► clk_out
          ▲  guard       ▲ icp,en,preset       ▲ band  │dv0..dv7  ▲ freq,dmode,load,rstb
          └──── fb ◄──── div ◄─────────────────────────┘          │
                         │ ctlclk, restart                        │
 bias ──vbn,vbp──► cp    └────────► peafly_ctrl (rtl/) ◄────┘
```

## Results

Every figure below was made by the CI check of 20 December 2026 (`.ci/run` on a clean clone of commit b52f9fe, `signoff run` at tt, ss and ff), except the six model rows, which come from `signoff sim signoff/peafly.toml model --corner C` at each corner on the next commit, whose noise runs trace the hand-written adder (the CI check's model bench failed on that, see below). Every figure is from the schematic, with junction capacitance on every device and wire loads of 0.15 fF on every local net. "tt, ss, ff" give the value at each corner. A row marked open is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.0 | 1.603 | 1.316 | 1.860 | met | vco bench, transistors |
| range_high (GHz) | ≥ 4.0 | 6.05 | 4.39 | 8.00 | met | vco bench, transistors |
| band_overlap (%) | ≥ 10 | 38.3 | 44.9 | 17.5 | met | vco bench, transistors |
| divider_count | 0 | 0 | 0 | 0 | met | div bench, transistors |
| pump_mismatch (%) | ≤ 5 | 0.53 | 2.79 | 0.70 | met | cp bench, transistors |
| lock_typical (cycles) | ≥ 10 | 18 | |  | met | loop bench: settling run with behavioural VCO and divider, gated by the transistor run |
| lock (cycles) | ≥ 10 | 18 | 22 | 24 | met | loop bench, as above |
| model_agreement (%) | ≤ 20 | 11.6 | 13.5 | 12.0 | met | loop bench: transistor run against the linear model with parameters from the same bench run |
| reference_spur (dBc) | ≤ −35 | −65.9 | −59.7 | −69.7 | met | loop bench, transistor run |
| bandwidth_low (MHz) | ≥ 7 | 9.52 | 9.62 | 9.79 | met | model bench, model |
| bandwidth_high (MHz) | ≤ 13 | 10.40 | 10.20 | 10.29 | met | model bench, model |
| phase_margin (°) | ≥ 55 | 61.9 | 60.7 | 60.3 | met | model bench, model |
| jitter (ps) | ≤ 5 at ss | 1.44 | 2.33 | 1.15 | met | model bench: an estimate from simulated sensitivities and device noise (model) |
| relock (ns) | ≤ 200 | 64 | 68 | 68 | met | model bench, event-driven model |
| codes_held | 1 | 1 | 1 | 1 | met | model bench, event-driven model |
| duty_error (%) | ≤ 1.5 | 1.93 | − | 1.75 | open | duty bench, transistors, 8 mismatch draws |
| duty_samples | ≥ 8 | 8 | − | 8 | open at ss | duty bench |
| switch_cycles | ≤ 2 | 3 | − | 3 | open | switching bench, transistors |
| runt_pulses | 0 | 0 | − | 0 | open at ss | switching bench, transistors |
| power (mW) | ≤ 12 | 1.09 | |  | met | power bench, whole IP on transistors at 4 GHz VCO and 2 GHz output |
| logic_failures | 0 | 0 | |  | met | logic bench, RTL in Icarus around the event-driven model |
| logic_cases | ≥ 6 | 14 | |  | met | logic bench |
| reset_unknowns | 0 | 0 | |  | met | reset test in Icarus |
| slack and route rows | | | | | open | the controller has not been through the OpenROAD flow yet |

In the duty and switching rows a dash marks a bench that failed at that corner. Further figures for design use, from the same run unless named:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Kvco of the band that gives 4 GHz (GHz/V) | 2.48 (band 12) | 3.12 (band 15) | 2.72 (band 10) | vco bench |
| Overlap of the band pairs that carry 2 to 4 GHz (%) | 38.3 to 69.8 | 44.9 to 67.2 | 24.4 to 69.1 | vco bench |
| f(vset) position in every band's span (%) | 43.9 to 46.9 | 47.4 to 48.3 | 43.2 to 46.8 | vco bench, vset from the pump's own preset |
| VCO power at 4 GHz (mW) | 1.09 | 0.60 | 1.78 | vco bench |
| Divider restart, worst first-edge offset (ps), against Δ = 31.3 ps | 20.0 | −12.5 | 22.7 | div bench at 4 GHz |
| PFD reset pulse (ps) | 42.3 to 43.4 | 57.3 to 59.0 | 32.3 to 33.0 | cp bench |
| Guard time (ps) | 158 | 220 | 112 | cp bench |
| Divide ratio, band and pump code of the loop bench | N = 12, band 9, code 10 | N = 16, band 15, code 7 | N = 8, band 1, code 17 | loop bench |
| Worst-case bandwidth: N, band, code | N = 14, band 11, code 9 | N = 10, band 10, code 8 | N = 16, band 10, code 11 | model bench |
| Jitter by source: VCO, pump, PFD, divider, R1, adder (ps) | 0.64, 0.54, 0.41, 0.84, 0.68, 0.12 | 1.08, 0.62, 0.58, 1.45, 1.12, 0.42 | 0.48, 0.47, 0.35, 0.52, 0.68, 0.08 | model bench, estimate |
| Time-domain jitter of the event-driven loop with the same noise, against the integrated figure (ps) | 1.30 against 1.26 | 2.07 against 2.00 | 0.93 against 0.93 | model bench, estimate |
| VCO phases alone under mismatch, 3σ (% of the output period) | 1.15 | − | 1.01 | duty bench |

The jitter figure assumes a clean reference with a flat phase noise floor of −150 dBc/Hz at 250 MHz, which is not simulated (`doc/noise.md`). The phase noise by source at ss is plotted in `doc/plots/phase_noise_ss.png`.

The loop bench runs N = 12 at tt, 16 at ss and 8 at ff, in two runs. The settling run uses the transistor PFD, pump, filter and bias with a behavioural oscillator and divider fitted to transistor runs of the VCO at the same corner. It starts from preset on vset with the divided edge 100 ps late and lasts the linear loop's settling time, with the pump's narrow-pulse gain measured in the same bench run, plus 40 ns. The pump code comes from the corner's R and C, measured by an AC run of the filter, and the unit current measured in the run. The transistor run holds ten reference cycles on the whole transistor loop, started at the settling run's offset, and steps the reference 55 ps later after three cycles. It must count right in every divider period, correct with the right sign, and end with its last three edges inside ±20 ps, or locked_cycles is 0. The spur is read from the transistor run, and agreement_pct compares its response to the step with the linear model's, each as the deviation from its own pre-step mean. The plot `doc/plots/lock_transient_tt.png` shows the tt run with the model beside it.

The model bench measures the blocks at the corner (VCO curves of all 16 bands, pump currents, the PFD's charge against phase error, the divider's delay and the filter), then gives the bandwidth and phase margin at every N from 8 to 16 with the band that the controller's search picks and the code of the committed pump table, the relock after a 1 µs loss of reference with the controller's guard, hold and restart timed as the RTL does them, and the jitter estimate (`doc/model.md`, `doc/noise.md`). The crossings of the specification's ranges are recorded in `doc/crossings.md`: the VCO, divider and pump at ss and −40 °C and at ff, 125 °C and 0.665 V, and the pump and model with R and C at 0.8 at ss and 1.2 at ff, all met. The adder's crossings have not been run.

The duty and switching rows are open. On the hand-written adder the means are 0.1 to 0.5 % long at every Dmode, from the output XOR and buffer, and the VCO's phases alone take most of the 1.5 % (`doc/fa_design.md`). A load that arrives in the late-load window at FREQ 16 to 21 misses its commit and takes 3 cycles (`doc/notes/fa-late-load-window.md`). At ss both adder benches fail: at H = 1 path B's toggles miss setup on path A's, so the one-step pulse of Dmode 7 is lost, and the first edge after an idle path comes up to 0.75 steps late (`doc/notes/fa-short-pulse.md`, `doc/notes/fa-first-period-ss.md`). duty_samples and runt_pulses, met at ss on the earlier generated adder, are listed as open at ss for that reason.

The whole transistor loop at tt, from preset to lock, is the make target `lock-full`, outside CI. The run recorded in `doc/lock_full.md` (28 locked edges after 379 ns, 55 CPU-minutes) was made on the earlier blocks, before junction capacitance and the redesigned VCO. A run on the present blocks was started and had not finished when this was written.

The CI check took 57 minutes of wall time on 8 cores and ended in SIGNOFF FAIL, because the model bench failed at every corner: its noise runs traced the adder and buffer as flat blocks, and both are now built of sub-circuits. The noise runs now trace a flattened copy of the netlist, and the model bench then ran to the end at tt, ss and ff with every model row met (the runs above). No whole CI run was made after that change. Of the three faults, the check caught div_ratio_tap (divider_count) and lock_target_32n (logic_failures), and could not judge pump_leg_size, whose row failed without the fault. A patched copy run by hand after the change gave bw_min_mhz = 5.58 at tt, so bandwidth_low catches it there. The benches' own times in the CI check, in CPU-minutes and wall minutes at tt, ss and ff, were: vco 3.1, 2.9, 3.3 (2.0, 2.0, 2.1), div 2.7, 2.8, 3.1 (1.6, 1.6, 1.8), cp 0.5, 0.6, 0.7, loop 15.0, 16.6, 16.2 (12.3, 13.8, 13.3), duty 26.3 and 38.3 at tt and ff (13.5 and 19.6), switching 9.6 and 15.0 at tt and ff (6.7 and 10.2), power 3.8 at tt, and the logic bench 5.5 in its simulations. The model bench took 6.1 to 6.9 CPU-minutes a corner in its own runs. With the faults this is more than the plan's 200 CPU-minutes (`signoff/pending`, ci-cpu-budget), and the duty bench at ff runs longer than 15 minutes of wall time.

## Setting up and running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog and Python 3.11 with the packages of `requirements.txt` (cocotb among them). Only a run whose last line reads SIGNOFF PASS is signed off. Until the open items in `signoff/pending` are closed, a clean run ends in SIGNOFF OPEN.

On a fresh machine, two commands cover everything:

| Command | What it does |
|---|---|
| `make run` | Runs the closed loop at tt (the loop bench through `signoff sim`), prints its figures and writes `doc/plots/lock_transient_tt.png` |
| `make test` | What CI runs: the unit tests, then `signoff run signoff/peafly.toml` at every corner with its three faults, the CPU and wall time of each bench and the open items |

`.ci/run` installs what is missing (ngspice, Icarus and the Python packages in `requirements.txt`) and calls `make test`. `make test` runs half as many benches at once as the machine has cores, each with two ngspice runs, so ngspice never has more runs than cores. Further targets are `make bench-NAME CORNER=ss` for one bench at one corner, `make logic` for the controller's bench alone, `make crossings` for the crossings of `doc/crossings.md`, `make lock-full` for the whole-transistor lock at tt (outside CI, recorded in `doc/lock_full.md`), `make plots` for the tuning curves and the phase noise plot, and `python3 scripts/pump_table.py` to regenerate the pump table and the model's plants from tt, ss and ff.

## Blocks

Each block is one subcircuit in `ip/`, with its ports in the order below. `ip/peafly.spice` instantiates them all, and `ip/peafly_loop.spice` holds the loop alone, with the adder's input stages as loads. Every device carries its junction geometry (ASEJ, ADEJ, PSEJ and PDEJ) from its fins, the kit's 27 nm fin pitch and 54 nm gate pitch. The kit's model cards leave the junction coefficients unset, so BSIM-CMG's default coefficients apply.

| Block | Ports | Function |
|---|---|---|
| bias | vdd vss en vbn vbp | Beta multiplier with start-up, 10 µA |
| cp | vdd vss up upb dn dnb en icp0..icp4 preset vbn vbp vctrl | Current-steering pump, 2.5 µA a code step, replica-matched, with preset to vset |
| lpf | vctrl vss | 17.5 kΩ and 5 pF in series, 0.17 pF across |
| vco | vdd vss vctrl b0..b3 ph0..ph7 dv0..dv7 | Eight-phase ring on a fixed path and a PMOS header on vctrl, with 16 capacitor bands (super-binary weights and a fixed capacitor) |
| div | vdd vss dv0..dv7 n0..n4 restart ref fb ctlclk | TSPC counter for N = 8 to 16 with phase-aligned restart, and ÷32 for ctlclk |
| pfd | vdd vss ref fb guard up upb dn dnb | Tri-state NAND PFD with reset delay and a guard that ends a lone pulse |
| fa | vdd vss rstb ph0..ph7 f0..f6 d0..d2 load ack clk | Two-path flying adder, hand-written as small sub-circuits (see `doc/fa_design.md`) |
| outbuf | vdd vss in out | Four inverter stages of parallel units into the 20 fF root of a clock tree |

The controller `peafly_ctrl` is SystemVerilog in `rtl/`, one module a file, with the APB register block and the pump table. `doc/controller.md` gives its ports, registers, states and clock crossings. Its pump table's reset values (`rtl/pump_table.svh`) are generated by `scripts/pump_table.py` from the model at tt, ss and ff.

The benches are Python scripts in `benches/` that `signoff` runs as command benches at tt, ss and ff (the logic bench once). The measurement code is in `peafly/` with its tests in `tests/`. The loop model is in `model/` (`doc/model.md`), and the phase noise and jitter estimate in `model/noise.py` and `benches/model_noise.py` (`doc/noise.md`).

## Design notes

`doc/design_review.rst` holds the reviews of the plan and of the first loop that landed, and what covers each finding. `doc/crossings.md` records each block's shortest bench at the crossings of the specification's ranges. `doc/notes/` keeps a short note for each design failure met on the way, with its cause and fix.
