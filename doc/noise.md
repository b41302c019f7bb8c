# Phase noise and jitter

The jitter row of the specification is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no transient run here shows random jitter. Instead the sensitivity of each timing node is measured in a transient, the device noise at that node is taken from .noise at operating points frozen along the waveform, and the two are combined and shaped by the linear loop. The estimate integrates the closed-loop phase noise from 10 kHz to 100 MHz at the 2 GHz output (N = 16, 4 GHz VCO, FREQ = 16). Every figure below comes from the schematic with estimated wire loads.

You run it at one corner with

```
signoff sim signoff/peafly.toml model --corner ss
python3 scripts/plot_phase_noise.py build/signoff/peafly.sim.model/spec/model/ss/phase_noise.json doc/plots/phase_noise_ss.png
```

The noise runs are in `benches/model_noise.py`. The model bench calls its function `jitter_figures(cfg, plant)` with the plant it has just measured at the corner, so the noise takes the band that the search keeps, the pump table's code and the linear loop from the model. Called without a plant, the function measures these itself.

The model bench prints these figures, all in ps unless named otherwise.

| Figure | Meaning |
|---|---|
| jitter_ps | Total, root sum of squares of the sources below |
| jitter_vco_ps, jitter_pump_ps, jitter_pfd_ps, jitter_div_ps, jitter_r1_ps, jitter_adder_ps | Each source through the loop |
| jitter_ref_ps | The assumed reference noise through the loop |
| ref_noise_assumed_dbc_hz | That assumption, a flat floor at 250 MHz |
| jitter_time_domain_ps, jitter_loop_sources_ps, time_domain_agreement_pct | The event-driven check and the integrated figure it is compared with |
| vco_free_running_dbc_hz_1mhz | Free-running L(1 MHz) of the oscillator at 4 GHz |
| noise_bandwidth_mhz, noise_kvco_ghz_per_v, noise_icp_ua, pump_on_ps | The loop that shapes the noise |

## Oscillator

The band and control voltage at which the ring runs at 4 GHz are found by a short search of transistor runs. One transient of the ring with its next-stage loads then receives 20 triangular current kicks of 0.4 fC (4 ps wide) into ring0, one every 2.05 cycles, so the kicks walk once through the cycle. The ph0 rising edges are fitted with a common period and one step for each kick, leaving out the edges in the cycle after each kick while the amplitude recovers. Leaving out 1.5, 2 or 3 cycles instead moved no delay by more than 0.4 fs at ss on the earlier ring. The step is the delay that the kick leaves, and dividing the phase change by the charge gives the sensitivity dφ/dq of the node at that point of the cycle, which is Γ/q_max in the notation of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators". The fit residual and the range of the delays at each corner are in the results below. In a run outside the bench at ss on the earlier ring, 24 kicks at 2 ps steps gave the same delays as 32 kicks at 1 ps steps within 10 fs, and the same mean within 1 %. On the redesigned ring, bench runs at ss with kicks of 0.2 fC and 0.4 fC gave the same rms sensitivity (1.32e13 rad/C), so the kicks are small signals.

The noise sources come from the same transient. Over one clean cycle before the first kick, every ring node and the ring supply are sampled at 16 even instants. At each instant a copy of the VCO netlist with those nets brought out as ports is held at the sampled voltages by sources, and .noise gives the current noise into ring0's source, flicker included. The header and keeper drains are moved onto a net of their own in that copy, so their current noise is read alone and referred to vctrl through the header's transconductance.

The free-running phase noise is then

S_φ(f) = 8 [mean(h² S_w) + Σ_d (mean(h √S_fl,d(f)))²] / (2πf)² + Kvco² S_head(f) / f²

where h is dφ/dq at each bias point, S_w the white current density there (the mean above 1 GHz) and S_fl,d the flicker density of device d, one of the four transistors whose channel is on ring0, with what the others add as one more term. White noise goes through the rms of the effective sensitivity and each device's flicker through its mean. The devices are independent, so their flicker terms add as powers. Taken together they would partly cancel, because the NMOS carries the noise on the falling edge and the PMOS on the rising edge, where the sensitivity has opposite signs. The eight ring nodes are taken as alike and independent.

## Loop sources

| Source | How it is simulated | How it enters the loop |
|---|---|---|
| Pump | Bias and pump at the lock voltage with UP and DN both on, as in the reset pulse; .noise of the current into vctrl | White part times the on-time duty, flicker part times its square, then 2π N/Icp · L/(1+L) |
| PFD | Transient with ref and fb rising together into the pump's switches; edge noise of the UP path from ref and the DN path from fb | Timing at the PFD inputs, once a reference period, through L/(1+L) |
| Divider | Transient of the divider at N = 8 from eight phases with real edges, released on a reference edge; edge noise of the fb edge back to its phase. The fb edge passes the same clock select and fb flop at every ratio, and N = 8 halves the run | As the PFD |
| R1 | The filter alone, .noise of vctrl with the pump open | Kvco/f · 1/(1+L) |
| Adder and buffer | Transient of the adder and output buffer at FREQ 16 from rstb; edge noise of the output's rising edge back to its phase | Added at the output, once an output period |
| Reference | Not simulated: a clean crystal source with a flat floor of −150 dBc/Hz at 250 MHz is assumed | Through L/(1+L) |

The edge noise of a logic path is found net by net. Starting at the output edge, the chain of nets that switched last before each other is traced through the block's device connections back to the input. At each net's mid-supply crossing every net of the block is held at its transient value, and .noise gives the current noise S_i into that net while .op gives its charging current I. Noise integrates on the net from the start of its swing until the crossing, a window t_w = (vdd/2)/slope, so the white part gives a delay variance S_w t_w / (2 I²) and the flicker part a timing density S_fl (t_w / I)². The variances add along the chain. This follows the view of inverter delay noise in Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators".

The pump runs on for the PFD's reset pulse of each reference cycle, read from the UP and DN widths of the PFD transient. The linear loop is `Loop` of `model/loop.py` with the pump current measured in the pump run, the measured Kvco and the corner's R and C. The pump code is the one that gives 10 MHz at 2.5 µA a step, the design value that this code assumes (the cp bench measures about 2.2 µA a step at tt), or, with a plant, the code whose bandwidth lies nearest 10 MHz.

## Time-domain check

The oscillator, pump and PFD-input sources are also run through the event-driven loop (`model/events.py`) from lock for 3072 reference cycles. Each source is a seeded sequence (numpy's `default_rng`, seed 20261220) of white Gaussian numbers shaped in frequency to its density, flicker included. The oscillator enters as excess phase over each 0.5 ns noise chunk and the rest as extra charge at each comparison. The fb-minus-ref error of every comparison after the first eighth of the run is band-limited to 10 kHz to 100 MHz, and its rms is compared with the integrated figure of the same sources. The bench fails when they differ by more than 20 %, which covers the statistical spread of the rms (about 3 % with some 500 independent samples near the bandwidth), the oscillator noise above 125 MHz that aliases into the reference-rate samples (a few percent), and the difference between the event loop's pulse-by-pulse pump and the linear loop's half-period delay near the bandwidth. R1 and the adder are left out of this check, because the event loop has no hook for a voltage in series with C1 and the adder lies outside the loop.

## Results

Each figure below is from one run of the noise bench at that corner (`PEAFLY_JOBS=1 signoff sim signoff/peafly.toml noise --corner CORNER`), on the schematic with estimated wire loads and the redesigned VCO, without a plant, so the search and the tuning points are the bench's own. Jitter is rms from 10 kHz to 100 MHz at the 2 GHz output.

| Jitter (ps) | tt | ss | ff | Budget |
|---|---|---|---|---|
| Total (specification: at most 5 at ss) | 1.55 | 2.32 | 1.11 | 3.8 |
| Oscillator | 0.80 | 1.05 | 0.48 | 2.5 |
| of which ring nodes | 0.77 | 1.00 | 0.46 | |
| of which header and keeper | 0.23 | 0.29 | 0.10 | |
| Pump | 0.63 | 0.67 | 0.49 | 2.5 with the PFD |
| PFD | 0.35 | 0.54 | 0.30 | |
| R1 | 0.78 | 1.07 | 0.63 | |
| Divider | 0.78 | 1.48 | 0.51 | 0.5 |
| Adder and buffer | 0.10 | 0.48 | 0.07 | 1 |
| Reference, assumed at −150 dBc/Hz | 0.12 | 0.13 | 0.13 | |
| Loop sources, integrated | 1.34 | 2.01 | 0.91 | |
| Loop sources, event-driven loop | 1.28 | 1.97 | 0.89 | |
| Difference (%) | −4.2 | −1.9 | −2.4 | ±20 |

| Operating point | tt | ss | ff |
|---|---|---|---|
| Band, control voltage (V) | 13, 0.4000 | 15, 0.3226 | 10, 0.3175 |
| Kvco (GHz/V) | 2.65 | 3.05 | 2.69 |
| Pump code, Icp (µA) | 9, 19.7 | 7, 16.8 | 11, 25.1 |
| Bandwidth (MHz), phase margin (°) | 8.87, 62.9 | 10.09, 60.9 | 9.46, 60.2 |
| Pump on-time a reference cycle (ps) | 56.9 | 79.1 | 43.5 |
| Kick delays (fs), fit residual (fs) | −336 to 184, 2.1 | −465 to 287, 0.2 | −175 to 137, 4.6 |
| Γ_dc / Γ_rms of ring0 | 0.28 | 0.30 | 0.10 |
| Free-running L(1 MHz) at 4 GHz (dBc/Hz) | −89.7 | −87.5 | −93.7 |
| CPU time of the bench (s) | 127 | 122 | 140 |

With a plant the search and the tuning points are not run. A call of `jitter_figures` at ss outside sign-off, on the model's plant of ss for the redesigned VCO (`model/plant_ss.json`), gave 2.35 ps in 84 CPU-s, with the model's band 15, pump code 7 and a bandwidth of 9.71 MHz, and its event-driven loop came within 2.7 % of the integrated loop sources.

![Closed-loop phase noise by source at ss](plots/phase_noise_ss.png)

The plot is made by `scripts/plot_phase_noise.py` from the ss run above.

## Against the budget

The total is within the 3.8 ps of the jitter budget at every corner, and the oscillator, the adder with its buffer, and the pump with the PFD and R1 (1.37 ps at ss) are within theirs. The divider is not, at any corner. At ss each fb edge carries 3.6 ps rms, 1.8 to 2.3 ps of it on each of the three nets of the clock select (t1, u1 and tout), which are driven through 2-fin transmission gates and switch at only 7 to 9 V/ns. Through the loop that is 1.48 ps against 0.5 ps, and the divider is now the largest source. An inverter after each select level, or a retiming flop clocked straight from a buffered dv phase, would cut it (see the note on divider edge jitter).

R1 follows Kvco at a fixed bandwidth. With the earlier ring at 4.97 GHz/V it gave 1.81 ps at ss, and with the redesigned ring at 3.05 GHz/V it gives 1.07 ps. In the oscillator the white noise of the ring nodes sets most of the figure. Flicker of the ring devices, taken up through Γ_dc device by device, comes to about 0.1 ps at every corner and adds little in quadrature. In the adder at ss the merged phase node (ga0) carries 1.38 ps of each edge's 1.51 ps.

## What the estimate leaves out

The estimate leaves out supply and substrate noise, mismatch, layout parasitics, and the noise of the VCO's own phase buffers (ph and dv), whose outputs are the inputs of the divider and adder chains. The deterministic ripple on vctrl is a spur, not random jitter, and is not counted. The flicker noise of each device is taken as fully correlated across the cycle, and that of a logic net as constant through its edge. Edge noise that lies above 100 MHz after the loop, most of the white part of the adder's and buffer's jitter, is outside the integration band by definition of the row.
