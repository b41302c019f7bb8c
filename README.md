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

Every figure below was made by the CI check of 21 December 2026 (`.ci/run` on a clean clone of commit 8841bce, `signoff run` at tt, ss and ff), except where a row names another run. Circuit figures come from the schematic, with junction capacitance on every device and wire loads of 0.15 fF on every local net. "tt, ss, ff" give the value at each corner. A row marked open is listed in `signoff/pending` with its reason. The IP's datasheet, `doc/datasheet.md`, gives its ports, registers, start-up sequence, operating conditions and known limits.

| Row | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 2.0 | 1.598 | 1.311 | 1.856 | met | vco bench runs of 23 December 2026, transistors |
| range_high (GHz) | ≥ 4.0 | 6.06 | 4.38 | 8.07 | met | vco bench runs of 23 December 2026, transistors |
| band_overlap (%) | ≥ 10 | 39.4 | 45.5 | 18.9 | met | vco bench runs of 23 December 2026, transistors |
| divider_count | 0 | 0 | 0 | 0 | met | div bench, transistors |
| pump_mismatch (%) | ≤ 5 | 0.53 | 2.79 | 0.70 | met | cp bench, transistors |
| lock_typical (cycles) | ≥ 10 | 18 | |  | met | loop bench: settling run with behavioural VCO and divider, gated by the transistor run |
| lock (cycles) | ≥ 10 | 18 | 22 | 24 | met | loop bench, as above, the same in the runs of 22 December 2026 |
| model_agreement (%) | ≤ 20 | 10.9 | 13.7 | 14.5 | met | loop bench runs of 22 December 2026: transistor run against the linear model with parameters from the same bench run |
| reference_spur (dBc) | ≤ −35 | −65.7 | −61.9 | −68.6 | met | loop bench runs of 22 December 2026, transistor run |
| bandwidth_low (MHz) | ≥ 7 | 9.58 | 9.19 | 9.76 | met | model bench runs of 23 December 2026, model |
| bandwidth_high (MHz) | ≤ 13 | 10.83 | 9.79 | 10.83 | met | model bench runs of 23 December 2026, model |
| phase_margin (°) | ≥ 55 | 61.6 | 61.3 | 60.3 | met | model bench runs of 23 December 2026, model |
| jitter (ps) | ≤ 5 at ss | 1.45 | 2.28 | 1.12 | met | model bench runs of 23 December 2026: an estimate from simulated sensitivities and device noise (model) |
| relock (ns) | ≤ 200 | 56 | 60 | 52 | met | model bench runs of 23 December 2026, event-driven model, worst over every N, both leakage signs and 16 return phases |
| codes_held | 1 | 1 | 1 | 1 | met | model bench runs of 23 December 2026, event-driven model |
| kvco_at_lock (%) | ≤ 5 | 1.87 | 1.45 | 2.17 | met | model bench runs of 23 December 2026: the model's Kvco at each lock voltage against one oscillator run 6 mV either side (schematic) |
| bandwidth and phase margin at ff with R and C at 1.2 (MHz, °) | 7 to 13, ≥ 55 | | | 9.04 to 10.21, 60.7 | met | model bench run of 23 December 2026 at ff, model |
| bandwidth and phase margin at ff, 125 °C, 0.665 V (MHz, °) | 7 to 13, ≥ 55 | | | 9.54 to 10.61, 60.2 | met | model bench run of 23 December 2026 at ff, model |
| duty_error (%) | ≤ 1.5 | 0.77 | unmeasured | 1.30 | open at ss | duty bench, transistors, 8 mismatch draws, on the adder's previous write path (at ss one draw lost a written select at a load) |
| duty_samples | ≥ 8 | 8 | unmeasured | 8 | open at ss | duty bench, on the adder's previous write path |
| switch_cycles | ≤ 2 | 3 | 3 | 3 | open | switching bench, transistors, on the adder's previous write path |
| runt_pulses | 0 | 0 | 0 | 0 | met | switching bench, transistors, on the adder's previous write path |
| power (mW) | ≤ 12 | 1.22 | |  | met | power bench run of 22 December 2026, whole IP on transistors, phase-locked at 4 GHz VCO and 2 GHz output |
| logic_failures | 0 | 0 | |  | met | logic bench, RTL in Icarus around the event-driven model |
| logic_cases | ≥ 6 | 17 | |  | met | logic bench |
| reset_unknowns | 0 | 0 | |  | met | reset test in Icarus |
| slack_slow_setup (ns) | ≥ 0 | 0.413 | |  | met | flow bench, routed controller at the WC Liberty corner with 5 % derate |
| slack_slow_hold (ns) | ≥ 0 | 0.064 | |  | met | flow bench, as above |
| slack_fast_setup (ns) | ≥ 0 | 0.813 | |  | met | flow bench, at the BC Liberty corner |
| slack_fast_hold (ns) | ≥ 0 | 0.019 | |  | met | flow bench, as above |
| route_violations | 0 | 0 | |  | met | flow bench, after detailed routing |

Further figures for design use, from the same run unless named:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Kvco of the band that gives 4 GHz (GHz/V) | 2.53 (band 12) | 3.12 (band 15) | 2.83 (band 10) | vco bench runs of 23 December 2026 |
| Overlap of the band pairs that carry 2 to 4 GHz (%) | 39.4 to 71.1 | 45.5 to 68.1 | 25.1 to 69.3 | vco bench runs of 23 December 2026 |
| f(vset) position in every band's span (%) | 45.0 to 46.8 | 47.2 to 48.3 | 42.4 to 46.8 | vco bench runs of 23 December 2026, vset from the pump's own preset |
| VCO power at 4 GHz (mW) | 1.11 | 0.62 | 1.79 | vco bench runs of 23 December 2026 |
| Divider restart, first fb edge against its reference edge at N = 8 to 16 (ps), against the guard time less 40 ps | +0.1 to +55.6 (115) | +18.6 to +78.4 (176) | −15.8 to +42.2 (70) | div bench, four restarts a ratio at its lock point from a 250 MHz reference, 22 December 2026 |
| PFD reset pulse (ps) | 42.3 to 43.4 | 57.3 to 59.0 | 32.3 to 33.0 | cp bench |
| Guard time (ps) | 158 | 220 | 112 | cp bench |
| Divide ratio, band and pump code of the loop bench | N = 12, band 9, code 10 | N = 16, band 15, code 7 | N = 8, band 1, code 17 | loop bench |
| Worst-case bandwidth: N, band, code | N = 8, band 3, code 11 | N = 10, band 10, code 8 | N = 10, band 4, code 14 | model bench runs of 23 December 2026 |
| Jitter by source: VCO, pump, PFD, divider, R1, adder (ps) | 0.68, 0.53, 0.41, 0.84, 0.67, 0.08 | 1.05, 0.61, 0.57, 1.47, 1.10, 0.13 | 0.48, 0.45, 0.37, 0.54, 0.60, 0.05 | model bench runs of 23 December 2026, estimate |
| Time-domain jitter of the event-driven loop with the same noise, against the integrated figure (ps) | 1.31 against 1.28 | 2.07 against 1.99 | 0.95 against 0.94 | model bench runs of 23 December 2026, estimate |
| VCO phases alone under mismatch, 3σ (% of the output period) | 0.49 | not printed, the bench stopped | 0.52 | duty bench, on the adder's previous write path |
| Power bench: divided edge against the reference (ps) | −7.5 | | | power bench |

The jitter figure assumes a clean reference with a flat phase noise floor of −150 dBc/Hz at 250 MHz, which is not simulated (`doc/noise.md`). The phase noise by source at ss is plotted in `doc/plots/phase_noise_ss.png`.

The loop bench runs N = 12 at tt, 16 at ss and 8 at ff, in two runs. The settling run uses the transistor PFD, pump, filter and bias with a behavioural oscillator and divider fitted to transistor runs of the VCO at the same corner. It starts from preset on vset with the divided edge 100 ps late and lasts the linear loop's settling time, with the pump's narrow-pulse gain measured in the same bench run, plus 40 ns. The pump code comes from the corner's R and C, measured by an AC run of the filter, and the unit current measured in the run. The transistor run holds ten reference cycles on the whole transistor loop, started at the settling run's offset, and steps the reference 55 ps later after three cycles. It must count right in every divider period, correct with the right sign, and end with its last three edges inside ±20 ps, or locked_cycles is 0. The spur is read from the transistor run, and agreement_pct compares its response to the step with the linear model's, each as the deviation from its own pre-step mean. The plot `doc/plots/lock_transient_tt.png` shows the tt run with the model beside it.

The model bench measures the blocks at the corner (every band at vset, the control window's ends of the bands that the search picks and three settled points of one run about each lock voltage, pump currents, the PFD's charge against phase error, the divider's delay and the filter), then gives the bandwidth and phase margin at every N from 8 to 16 with the band that the controller's search picks and the code of the committed pump table, the relock after a 1 µs loss of reference with the controller's guard, hold and restart timed as the RTL does them, worst over every N, both signs of the leakage and 16 return phases of the reference, and the jitter estimate (`doc/model.md`, `doc/noise.md`). It checks its Kvco at each lock voltage against the slope measured 6 mV either side in one further run (row kvco_at_lock), and it runs twice more at ff for the bandwidth and phase margin rows at R and C 20 % high and at 125 °C and 0.665 V. The pump table is sized over the plants of tt, ss and ff and of the four crossings of the specification's ranges. The crossings are recorded in `doc/crossings.md`: the vco, div, cp and model benches, run on 23 December 2026, all met. The adder's crossings have not been run.

The VCO's stage, latch and phase-buffer devices are drawn as parallel units, each with its own threshold offset, so the VCO's phases alone take about 0.5 % of the output period under mismatch. The adder's write path has been redesigned since that check (the adder's design document, Flying adder). A third path, the commit path, fires one VCO cycle before each edge of path A, which times the rising output edge, and registers the next edges as absolute targets against a free-running VCO cycle counter, for the running and for the pin words, so the write decision only picks a bank. The load sampler, a regenerative flop, is clocked by the rising edge of the buffered output. In the adder's cycle model every load then reaches the new period within two output cycles, counted from the output period in which it arrives. Its regeneration time constant at ss with 0.30 fF is 3.56 ps, above the 2.5 ps that the architecture plans, and the MTBF there is about 6500 years at 10^4 loads a second for a resolution time of 125 ps (schematic, sampler bench, note "Load sampler regeneration time constant"); the bench now gives it at the 106 ps that the adder leaves at ss. The words on f and d must be stable from 0.5 ns before the load toggle until ack follows, and rstb must stay low for at least 8 VCO cycles (2 ns at 4 GHz) for the adder's reset to take its targets. When rstb falls the pulse in flight ends whole and the clock rests low. The duty, switching and runt figures above were made on the previous write path. On the present one the switching bench's run with FREQ 16 and 17 on both sides of the sampling edge, Dmode 0 to 7 and back and the reset with load toggled gave every load in 2 cycles at tt and ss, while its other run and the duty bench fail from a start state that leaves the reset synchroniser's internal nodes unset (note on the duty bench start state); both rows are open. The toggles and output XOR are sized so that both output edges slow alike with wire load, which on the previous write path brought the duty error to 0.77 % at tt and 1.30 % at ff.

The controller goes through the stock OpenROAD flow on asap7 (`make flow`, `doc/flow.md`), which routes it with no violation and positive slack at the slow and fast Liberty corners with a 5 % derate. The pump table now has one read port and loads its reset values synchronously, so the routed controller has 7284 cells in 910 µm². The flow took 50.2 CPU-minutes and 13.9 minutes of wall time on every core in the CI check, most of it in the detailed router. The layout fault fb_period_ns (the fb period written in ns in the ps SDC) is a fault of CI.

The doubled wire loads of the specification's sensitivity report are the target `make margins` (`doc/margins.md`, `doc/plots/margins.png`), which was run on 21 December 2026, before the divider's restart and the controller's reference monitor were changed, and of those two changes only the div bench has been run again at 0.30 fF (at ss, with no count error). At 0.30 fF every row holds at tt and ff, and every loop and model row holds at ss. At ss the adder's previous write path wrote a wrong value at every load, so the duty and switching benches failed there, and the PFD's reset pulse and guard pass their design targets (`signoff/pending`, wire2-duty_error and wire2-pfd-timing).

The whole transistor loop at tt, from preset to lock, is the make target `lock-full`, outside CI. Its run of 21 December 2026 on the blocks of that day, before the divider was mended for doubled wire loads (`doc/lock_full.md`), locked with 21 edges inside ±20 ps at the end of 287 ns and took 78 CPU-minutes.

The CI check (`.ci/run` on a clean clone of commit 8841bce with an empty HOME, on 8 cores with nothing else running) ended in SIGNOFF OPEN (exit 0) after 50 minutes of wall time. Its spec check took 36 minutes and its faults 13.5. Every failed row was an open one: duty_error and duty_samples at ss, where the duty bench stopped on the draw that lost a written select on the adder's previous write path, and switch_cycles at every corner. All four faults were caught: div_ratio_tap (divider_count 4 at every corner), lock_target_32n (logic_failures 11), pump_leg_size (bw_min_mhz 5.02 to 5.87 against 7) and fb_period_ns (slack_slow_setup −0.334 ns). The benches took 201 CPU-minutes before the faults (vco 11.4, div 3.9, cp 1.3, loop 33.9, model 18.5, duty 60.4 at tt and ff, switching 32.4, power 4.1, logic 3.4 and flow 32.0), and the whole check 285 CPU-minutes with its faults and unit tests, which is more than the plan's 200 CPU-minutes for the whole of CI (`signoff/pending`, ci-cpu-budget). signoff starts the flow bench after every other bench, so it runs on every core, and the model bench runs its block simulations on two workers.

## Setting up and running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Icarus Verilog and Python 3.11 with the packages of `requirements.txt` (cocotb among them). Only a run whose last line reads SIGNOFF PASS is signed off. Until the open items in `signoff/pending` are closed, a clean run ends in SIGNOFF OPEN.

On a fresh machine, two commands cover everything:

| Command | What it does |
|---|---|
| `make run` | Runs the closed loop at tt (the loop bench through `signoff sim`), prints its figures and writes `doc/plots/lock_transient_tt.png` |
| `make test` | What CI runs: the unit tests, then `signoff run signoff/peafly.toml` at every corner with its four faults, the CPU and wall time of each bench and the open items |

`.ci/run` installs what is missing (ngspice, Icarus and the Python packages in `requirements.txt`), stops if signoff, the kit or the flow is missing, and calls `make test`. `make test` runs half as many benches at once as the machine has cores, each with two ngspice runs, so ngspice never has more runs than cores. signoff starts the flow bench after every other bench, so the flow takes every core (`PEAFLY_FLOW_THREADS`). Further targets are `make bench-NAME CORNER=ss` for one bench at one corner, `make logic` for the controller's bench alone, `make flow` for the controller through the OpenROAD flow and the plot of its layout, `make margins` for every circuit bench and the model at 0.15 and 0.30 fF of wire load (`doc/margins.md`, outside CI, `BENCHES=` and `CORNERS=` to restrict it), `make plot-duty` for the duty plot from the last `make test`, `make crossings` for the crossings of `doc/crossings.md`, `make lock-full` for the whole-transistor lock at tt (outside CI, recorded in `doc/lock_full.md`), `make plots` for the tuning curves and the phase noise plot, and `python3 scripts/pump_table.py` to regenerate the pump table and the model's plants from tt, ss and ff.

## Blocks

Each block is one subcircuit in `ip/`, with its ports in the order below. `ip/peafly.spice` instantiates them all, and `ip/peafly_loop.spice` holds the loop alone, with the adder's input stages as loads. Every device carries its junction geometry (ASEJ, ADEJ, PSEJ and PDEJ) from its fins, the kit's 27 nm fin pitch and 54 nm gate pitch. The kit's model cards leave the junction coefficients unset, so BSIM-CMG's default coefficients apply.

| Block | Ports | Function |
|---|---|---|
| bias | vdd vss en vbn vbp | Beta multiplier with start-up, about 10 µA, moving with temperature and R (6.7 to 19.5 µA over the crossings) |
| cp | vdd vss up upb dn dnb en icp0..icp4 preset vbn vbp vctrl | Current-steering pump, about 2.2 µA a code step at tt, 1.4 to 3.9 µA over the crossings of the specification's ranges, replica-matched, with preset to vset |
| lpf | vctrl vss | 17.5 kΩ and 5 pF in series, 0.17 pF across |
| vco | vdd vss vctrl b0..b3 ph0..ph7 dv0..dv7 | Eight-phase ring on a fixed path and a PMOS header on vctrl, with 16 capacitor bands (super-binary weights and a fixed capacitor) |
| div | vdd vss dv0..dv7 n0..n4 restart ref fb ctlclk | TSPC counter for N = 8 to 16 with phase-aligned restart, and ÷32 for ctlclk |
| pfd | vdd vss ref fb guard up upb dn dnb | Tri-state NAND PFD with reset delay and a guard that ends a lone pulse |
| fa | vdd vss rstb ph0..ph7 f0..f6 d0..d2 load ack clk out | Two-path flying adder with a commit path, hand-written as small sub-circuits (the adder's design document, Flying adder). The input out is the output buffer's output, which clocks the load sampler |
| outbuf | vdd vss in out | Four inverter stages of parallel units into the 20 fF root of a clock tree |

The controller `peafly_ctrl` is SystemVerilog in `rtl/`, one module a file, with the APB register block and the pump table. `doc/controller.md` gives its ports, registers, states and clock crossings. Its pump table's reset values (`rtl/pump_table.svh`) are generated by `scripts/pump_table.py` from the model at tt, ss and ff.

The benches are Python scripts in `benches/` that `signoff` runs as command benches at tt, ss and ff (the logic bench once). The measurement code is in `peafly/` with its tests in `tests/`. The loop model is in `model/` (`doc/model.md`), and the phase noise and jitter estimate in `model/noise.py` and `benches/model_noise.py` (`doc/noise.md`).

## Design notes

`doc/design_review.rst` holds the reviews of the plan and of the first loop that landed, the adder's findings from the review of the release candidate, and what covers each finding. `doc/crossings.md` records each block's shortest bench at the crossings of the specification's ranges. `doc/notes/` keeps a short note for each design failure met on the way, with its cause and fix.
