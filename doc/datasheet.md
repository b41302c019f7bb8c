# peafly clock generator

peafly is a clock generator for dynamic frequency scaling on an ASAP7 SoC. An integer-N charge-pump PLL locks an eight-phase ring oscillator to a 250 MHz reference at N·250 MHz, with N from 8 to 16, so the oscillator runs from 2 to 4 GHz. A two-path flying adder turns the eight phases into the output clock, f_out = 8·f_VCO/FREQ with FREQ from 16 to 64, so the output spans 0.25 to 2 GHz at the duty of the flying adder's duty table. You change FREQ and Dmode through the register block while the clock runs, and the new period follows within two output cycles.

The analog macro is hand-written transistor netlists on the kit's low-threshold FinFETs at 0.7 V. The controller is synthesisable SystemVerilog with an APB register block. The design is pre-layout, so every circuit figure in this datasheet comes from the schematic with junction capacitance and estimated wire loads, and the loop's bandwidth, phase margin, relock and jitter come from the Python model, whose parameters are measured from the blocks at the same corner.

## Block diagram

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ──ph0..ph7──► fa ──► outbuf ──► clk_out
          ▲  guard       ▲ icp,en,preset       ▲ band  │dv0..dv7  ▲ freq,dmode,load,rstb
          └──── fb ◄──── div ◄─────────────────────────┘          │
                         │ ctlclk, restart                        │
 bias ──vbn,vbp──► cp    └────────► peafly_ctrl (rtl/) ◄────┘
```

| Block | Cell | Function |
|---|---|---|
| Bias | `bias` | Beta multiplier with start-up, about 10 µA, moving with temperature and R (6.7 to 19.5 µA over the crossings) |
| Phase detector | `pfd` | Tri-state NAND PFD with a reset delay, and a guard that ends a lone pulse after a reference loss |
| Charge pump | `cp` | Current-steering pump with a replica buffer, about 2.2 µA a code step at tt, 1.4 to 3.9 µA over the crossings of the specification's ranges (codes 1 to 31), with a preset that ties vctrl to vset |
| Loop filter | `lpf` | 17.5 kΩ and 5 pF in series, 0.17 pF across |
| Oscillator | `vco` | Four-stage pseudo-differential ring with cross-coupled latches, tuned by a PMOS header on vctrl beside a fixed path, with 16 bands of switched MOS capacitors |
| Divider | `div` | TSPC counter for N = 8 to 16 with a phase-aligned restart, and a divide by 32 for ctlclk |
| Flying adder | `fa` | Three paths of pulse-gated phase selection (the rising edge, the falling edge and the commit) on absolute targets against a VCO cycle counter, a load sampler on the output clock, and an output XOR |
| Output buffer | `outbuf` | Four inverter stages into the 20 fF root of a clock tree |
| Controller | `peafly_ctrl` | Start-up sequencer, band search, lock and loss-of-lock detection, reference monitor, APB registers with the pump table |

## Ports

The SoC sees the supply, the reference, the output clock, the APB bus and one reset. The analog macro `peafly` (`ip/peafly.spice`) and the controller `peafly_ctrl` (`rtl/`) are joined inside the IP.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 250 MHz reference |
| clk_out | out | Output clock, 0.25 to 2 GHz, into a clock tree root of about 20 fF |
| rst_n | in | Asynchronous reset of the controller, low active. The pump table loads its reset values on the pclk edges while the bus reset is held, which includes the two edges after rst_n rises |
| pclk | in | APB clock, up to 200 MHz |
| psel, penable, pwrite, paddr[11:0], pwdata[31:0] | in | APB requester side |
| prdata[31:0], pready, pslverr | out | APB completer side |

| Internal net | From | To | Function |
|---|---|---|---|
| enable | controller | bias | Bias enable |
| band[3:0] | controller | vco | Band, 15 the fastest |
| n[4:0] | controller | div | Divide ratio, changed only while restart is high |
| icp[4:0], pump_en, preset | controller | cp | Pump code, enable and preset to vset |
| guard | controller | pfd | Ends a lone pulse while the loop is locked or held |
| restart | controller | div | Holds the divider, released on a reference edge |
| fb, ctlclk | div | controller | Divided feedback and the VCO divided by 32 |
| freq[6:0], dmode[2:0], load, rstb | controller | fa | Adder words, their load toggle and the adder reset |
| ack | fa | controller | Follows load once the adder has taken the words |
| clk_out | outbuf | fa (input `out`) | The buffered output clock, which clocks the adder's load sampler |

## Registers

The register block is an APB completer on pclk. Addresses are byte addresses, and every register is 32 bits wide.

| Address | Name | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x000 | CTRL | 0 | enable | 0 | RW |
| | | 12:8 | N, 8 to 16 | 16 | RW |
| 0x004 | STATUS | 0 | lock | 0 | RO |
| | | 1 | cal_fail | 0 | RO |
| | | 2 | ref_lost | 0 | RO |
| | | 11:8 | band | 0 | RO |
| | | 18:16 | sequencer state | 0 | RO |
| 0x008 | FA | 6:0 | FREQ, 16 to 64 | 16 | RW |
| | | 10:8 | Dmode, 0 to 7 | 0 | RW |
| 0x400 + 0x40·band + 4·(N − 8) | ICP | 4:0 | Pump code of (band, N), 1 to 31 | from the generated table | RW |

These accesses complete with PSLVERR and change nothing: a CTRL write with N outside 8 to 16, a FA write with FREQ outside 16 to 64, an ICP write of code 0, a write to STATUS, and any access to an unused address. STATUS reaches pclk through a handshake, so it lags the sequencer by a few cycles of each clock.

The ICP reset values are generated by the loop model from the blocks at tt, ss and ff and at the four crossings of the specification's ranges (`scripts/pump_table.py`, `rtl/pump_table.svh`). They set the bandwidth near 10 MHz for every band and ratio at every corner and crossing, so you should not need to write them. A new entry takes effect at the next lock.

The output clock has high time H·Δ and period FREQ·Δ, with Δ = T_VCO/8 and H = ⌊FREQ/2⌋ − Dmode, the duty table of the flying adder's reference paper (Huang and Gui, "A 250MHz-to-4GHz Δ-Σ Fractional-N Frequency Synthesizer with Adjustable Duty Cycle", ISCAS 2010, Table I). Dmode 0 gives 50 % at even FREQ.

## Start-up and lock

After rst_n is released, the controller holds the pump preset, so the oscillator runs at vset and ctlclk exists. Nothing else starts until you set CTRL.enable. To start the clock:

1. Write CTRL with enable = 1 and the divide ratio N.
2. Write FA with FREQ and Dmode, or keep the reset values (FREQ 16, Dmode 0).
3. Poll STATUS until lock is 1 (or cal_fail is 1).

The sequencer presets the loop, searches the band by successive approximation over four windows of 256 reference cycles, compares the chosen band with the next one up over a window of 2048 cycles each, loads the pump code of (band, N), and releases the loop. It declares lock after four consecutive windows of 2048 reference cycles within ±1 count of 64·N. Only then is the adder released and the clock present at clk_out. In the controller's bench around the model a lock took about 56 µs from enable: 1.5 µs in preset, 4.1 µs of search, 16.4 µs of band choice and 33.8 µs of settling (`doc/controller.md`).

If no band reaches the target, the sequencer sets cal_fail after eight windows of 2048 cycles in settling, turns the pump off and ties vctrl to vset. A new CTRL.N, or enable cleared and set again, starts over.

A window off by 3 counts or more in lock is a loss of lock, which holds the adder in reset and starts the search again. A missing reference edge in lock freezes the band and pump code and turns the pump off (STATUS.ref_lost). The reference monitor turns the pump off two fb edges after the first missing reference edge. When the reference returns, the divider restarts on its seventh edge, on the last VCO phase at or before it, and the loop resumes without a search. Over every N, both signs of the filter's leakage and 16 return phases of the reference, the model gives a relock within 52 to 60 ns after a 1 µs loss, against 200 ns (model bench, 22 December 2026).

## Changing frequency and duty

You write FA with the new FREQ and Dmode. The register block puts the words on the adder's f and d inputs and toggles load, and pready stays low until the adder's ack follows, so the write completes once the adder has taken the words. The adder requires f and d to be stable from 0.5 ns before the load toggle until ack follows.

The adder samples load at every rising edge of clk_out. Counted from the output period in which the load arrives, every load reaches the new period within two output cycles. The adder commits a sampled load one VCO cycle before its next rising output edge, and the period that starts at that edge uses the new words while the running period ends with the old ones, so no pulse is narrower than the narrower of the two table entries. ack toggles just after the rising edge of clk_out that starts the first new period.

The load sampler is a regenerative flop, which has from the output's rising edge to the adder's next commit to resolve. Its regeneration time constant τ and the MTBF that it gives with a 2 GHz output clock, 10^4 loads a second and four phase steps (125 ps) of resolution time are given below. They come from the schematic, in runs of the sampler bench (`signoff sim signoff/peafly.toml sampler` at each corner, with `--at wire_cap=0.3e-15` for 0.30 fF) recorded in the note "Load sampler regeneration time constant".

| Corner | Wire load | τ (ps) | MTBF (years) |
|---|---|---|---|
| tt | 0.15 fF | 2.29 | 3.0e12 |
| ss | 0.15 fF | 3.33 | 1.4e5 |
| ss | 0.30 fF | 3.56 | 6.5e3 |
| ff | 0.15 fF | 1.60 | 3.4e22 |

A change of N is not glitch-free: the controller searches the band again and holds the adder in reset, so clk_out stops until the loop is locked at the new ratio. When the adder's reset (rstb) goes low, the pulse in flight ends whole and clk_out then rests low. The adder needs rstb low for at least 8 VCO cycles (2 ns at 4 GHz) to take its reset state, and the controller holds it low until the loop is locked again.

While the adder is in reset a FA write completes at once, and after every adder reset the register block issues its words again. The adder leaves reset at FREQ 16, Dmode 0 with ack equal to load, whatever the words on its pins.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 0.665 | 0.70 | 0.735 | V |
| Junction temperature | −40 | 25 | 125 | °C |
| Reference frequency | | 250 | | MHz |
| Divide ratio N | 8 | | 16 | |
| Oscillator frequency | 2.0 | | 4.0 | GHz |
| FREQ | 16 | | 64 | |
| Output frequency | 0.25 | | 2.0 | GHz |
| APB clock pclk | | | 200 | MHz |
| Output load | | 20 | | fF |

The figures below are given at three corners of the kit's models: tt (0.70 V, 25 °C, resistors and capacitors nominal), ss (0.665 V, 125 °C, ×1.2) and ff (0.735 V, −40 °C, ×0.8). Every local net carries 0.15 fF of wire load, and every device its junction geometry, with the BSIM-CMG default junction coefficients because the kit's cards leave them unset. Mismatch is a threshold offset of 10 mV σ on every device instance. The devices of the VCO and the adder that set the output's edges are drawn as parallel units, each with its own offset.

## Performance

Unless a row names another run, every figure below comes from the CI check of 21 December 2026 (`signoff run` on commit 8841bce). That check ran the adder on its previous write path, so the adder's rows give that write path's figures until the next CI check runs the present one. "Schematic" means the hand-written transistor netlists with junction capacitance and 0.15 fF of wire load on every local net. The rows follow the specification's binding rows and the rows of the locked limits.

| Figure | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency of the bands (GHz) | at most 2.0 | 1.598 | 1.311 | 1.856 | schematic | vco bench, 23 December 2026 |
| Highest frequency of the bands (GHz) | at least 4.0 | 6.06 | 4.38 | 8.07 | schematic | vco bench, 23 December 2026 |
| Least overlap of adjacent bands (%) | at least 10 | 39.4 | 45.5 | 18.9 | schematic | vco bench, 23 December 2026 |
| Divider count errors | 0 | 0 | 0 | 0 | schematic | div bench |
| Pump up and down mismatch (%) | at most 5 | 0.53 | 2.79 | 0.70 | schematic | cp bench |
| Locked reference cycles | at least 10 | 18 | 22 | 24 | behavioural settling run (transistor pump, PFD, filter and bias), gated by ten cycles on transistors | loop bench, 22 December 2026 |
| Model against transistors on a 55 ps reference step (%) | at most 20 | 10.9 | 13.7 | 14.5 | schematic and model | loop bench, 22 December 2026 |
| Reference spur at the VCO (dBc) | at most −35 | −65.7 | −61.9 | −68.6 | schematic | loop bench, transistor run, 22 December 2026 |
| Loop bandwidth over N = 8 to 16 (MHz) | 7 to 13 | 9.58 to 10.83 | 9.19 to 9.79 | 9.76 to 10.83 | model | model bench, 23 December 2026 |
| Loop bandwidth at ff with R and C at 1.2, and at ff, 125 °C and 0.665 V (MHz) | 7 to 13 | | | 9.04 to 10.21, and 9.54 to 10.61 | model | model bench, 23 December 2026 |
| Phase margin, least over N (°) | at least 55 | 61.6 | 61.3 | 60.3 (60.7 and 60.2 at the two ff crossings) | model | model bench, 23 December 2026 |
| Model's Kvco at lock against one oscillator run 6 mV either side, largest difference (%) | at most 5 | 1.87 | 1.45 | 2.17 | schematic and model | model bench, 23 December 2026 |
| Jitter, 10 kHz to 100 MHz at 2 GHz output (ps rms) | at most 5 at ss | 1.45 | 2.28 | 1.12 | model, an estimate from simulated sensitivities and device noise | model bench, 23 December 2026 |
| Relock after a 1 µs reference loss, worst of 288 cases (ns) | at most 200 | 56 | 60 | 52 | model | model bench, 23 December 2026 |
| Band and pump codes held through the loss | held | held | held | held | model | model bench, 23 December 2026 |
| Duty error, worst \|mean\| + 3σ over 8 draws (% of the period) | at most 1.5 | 0.77 | unmeasured, one draw lost a written select | 1.30 | schematic | duty bench, previous write path |
| Cycles to reach a new FREQ or Dmode | at most 2 | 3 | 3 | 3 | schematic | switching bench, previous write path |
| Runt pulses in a change | 0 | 0 | 0 | 0 | schematic | switching bench, previous write path |
| Supply power at 4 GHz VCO and 2 GHz output, phase-locked (mW) | at most 12 | 1.22 | | | schematic | power bench, 22 December 2026 |
| Controller bench failures, cases | 0, at least 6 | 0, 17 | | | RTL in Icarus around the model | logic bench, 23 December 2026 |
| Unknown outputs in the reset test | 0 | 0 | | | RTL in Icarus | logic bench, 23 December 2026 |
| Setup and hold slack, slow Liberty corner (ns) | at least 0 | 0.413 and 0.064 | | | routed controller, 5 % derate | flow bench |
| Setup and hold slack, fast Liberty corner (ns) | at least 0 | 0.813 and 0.019 | | | routed controller, 5 % derate | flow bench |
| Routing violations | 0 | 0 | | | routed controller | flow bench |

On the previous write path the spread of the duty error came from mismatch, and at tt and ff the means of every Dmode lay between −0.32 and +0.08 % of the period (`doc/plots/duty_error.png`, where ss is drawn as failed).

### At doubled wire loads

The specification's sensitivity report doubles every local net's wire load to 0.30 fF. `make margins` runs every circuit bench and the model bench at tt, ss and ff at 0.15 and 0.30 fF, and `doc/margins.md` gives every figure at both loads with its margin and its run (`doc/plots/margins.png`). The runs of 21 December 2026 were made with the adder on its previous write path, and before the divider's restart and the controller's reference monitor were changed. Of these two changes only the div bench has been run again at 0.30 fF (at ss, with no count error). They were also made before the model took its Kvco at lock from one oscillator run and before the pump table was sized again, so their model rows use the previous measurement and table; they have not been run again. The figures below are at 0.30 fF, from the schematic with doubled wire loads except the model rows.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest and highest VCO frequency (GHz) | at most 2, at least 4 | 1.599, 6.04 | 1.310, 4.36 | 1.861, 8.05 | schematic at 0.30 fF |
| Least overlap of adjacent bands (%) | at least 10 | 39.2 | 46.0 | 19.2 | schematic at 0.30 fF |
| Divider count errors | 0 | 0 | 0 | 0 | schematic at 0.30 fF |
| Pump mismatch (%) | at most 5 | 0.54 | 2.80 | 0.70 | schematic at 0.30 fF |
| Locked reference cycles | at least 10 | 16 | 17 | 24 | schematic at 0.30 fF |
| Model agreement (%) | at most 20 | 11.0 | 11.7 | 13.6 | schematic and model at 0.30 fF |
| Reference spur (dBc) | at most −35 | −63.0 | −61.2 | −70.3 | schematic at 0.30 fF |
| Loop bandwidth (MHz) | 7 to 13 | 9.19 to 10.48 | 9.24 to 10.38 | 9.54 to 10.28 | model from blocks at 0.30 fF |
| Phase margin (°) | at least 55 | 61.9 | 60.5 | 60.2 | model from blocks at 0.30 fF |
| Jitter (ps rms) | at most 5 at ss | 1.51 | 2.33 | 1.21 | model, an estimate |
| Relock (ns) | at most 200 | 72 | 72 | 64 | model |
| Duty error (%) | at most 1.5 | 1.03 | the bench stopped at the first load | 0.96 | schematic at 0.30 fF, previous write path |
| Output cycles to a new word | at most 2 | 3 | four loads failed | 3 | schematic at 0.30 fF, previous write path |
| Runt pulses | 0 | 0 | up to 3 a failed load | 0 | schematic at 0.30 fF, previous write path |
| Supply power (mW) | at most 12 | 1.16 | 0.871 | 2.10 | schematic at 0.30 fF |
| PFD reset pulse (ps), design window 30 to 60 | | 48.6 to 49.8 | 66.3 to 68.2 | 36.8 to 37.4 | schematic at 0.30 fF |
| Guard time (ps), design target at most 250 | | 190 | 264 | 134 | schematic at 0.30 fF |

The adder's previous write path at ss and the PFD's reset and guard at ss are the figures that doubled wire loads broke. At ss the value written at a load reached path B's flops too late on that write path, and the PFD's reset pulse and guard pass their design targets, while every loop row that depends on them still holds (`doc/margins.md`, Sensitivity).

## Plots

| Plot | File | Run |
|---|---|---|
| Tuning curves of every band at tt | `doc/plots/vco_tuning_tt.png` | `make plots`, vco bench, schematic |
| Lock transient at tt, transistors with the model beside it | `doc/plots/lock_transient_tt.png` | `make run`, loop bench, schematic and model |
| Phase noise by source at ss | `doc/plots/phase_noise_ss.png` | `make plots`, model bench, an estimate from simulated sensitivities and device noise |
| Duty error by Dmode at tt, ss and ff | `doc/plots/duty_error.png` | `make plot-duty` after `make test`, duty bench, schematic |
| Margins at doubled wire loads | `doc/plots/margins.png` | `make margins`, schematic and model |
| Routed controller | `doc/plots/controller_layout.png` | `make flow`, OpenROAD flow on asap7 |

## Known limits

Every item below except the load sampler's time constant and the words contract is open in `signoff/pending`, which the CI run prints.

- Duty error and switching. The duty, cycle and runt rows above come from the adder's previous write path, on which the duty row was unmeasured at ss and the cycles row was missed at every corner. The present write path reaches every load's new period within two output cycles in the adder's cycle model. In the switching bench on this release (`signoff sim signoff/peafly.toml switching` at tt and ss, schematic), every load of the run that holds FREQ 16 and 17 on both sides of the sampling edge with path A on phase 7, Dmode 0 to 7 and back and the reset with load toggled took 2 cycles as the model gives, and every pulse was whole at each fall of rstb. In the other run the first two loads after its release did not hold their period (2 runts at tt), and the duty bench stops on its first draw at every corner, both from a start state that leaves the reset synchroniser's internal nodes unset (note on the duty bench start state). The VCO's phases alone take about 0.5 % of the period under mismatch.
- The load sampler's τ at ss with 0.30 fF is 3.56 ps, above the 2.5 ps that the architecture plans, although the MTBF there is still about 6500 years (table above).
- The adder's new write path differs from the reviewed architecture in five points (three paths, the commit a VCO cycle before the rising edge, the rising-edge path armed by the commit, the falling-edge path forced at a one-step high time, and the sampler's clock stretched to the commit), and these points have had no independent review.
- The register block changes the words and toggles load on the same pclk edge, so it does not keep the adder's words contract of 0.5 ns.
- Kvco near 4 GHz is 2.5 to 3.1 GHz/V over the corners (vco bench, 23 December 2026), above the 2.5 GHz/V that the architecture plans, and the ring runs at 0.80 vdd at vset.
- The CI run takes 285 CPU-minutes against its planned 200, the flow and its fault alone about 64.
- At ss with doubled wire loads the adder's previous write path wrote a wrong value at every load, and the PFD's reset pulse (68 ps) and guard (264 ps) pass their design targets of 60 and 250 ps (`doc/margins.md`).
