# Load sampler regeneration time constant

The load toggle is sampled by a regenerative master-slave flop, `fa_sampler` (ports `vdd vss d ck ckb q`), clocked by the adder's output clock. Its master is open while ck is low. At the rising edge the master's cross-coupled pair closes and regenerates, and the slave, open while ck is high, passes the master's state to q. The decision flop samples q, through the XOR with ack, on the commit clock kc, which comes 4.2 phase steps after the sampler's clock at FREQ 16 at ss with 0.15 fF (5.1 at tt and 5.7 at ff) in a development run of the adder with ideal phases. Less about 0.8 step for the XOR and the flop's setup, that leaves a resolution time of 3.4 steps (106 ps at a 4 GHz VCO), which the sampler bench uses for its MTBF figure. The regeneration time constant τ and the window T0 set the MTBF at that resolution time, with a 2 GHz sampling clock and 10^4 loads a second:

MTBF = exp(t_r/τ) / (T0 · f_clk · f_data)

The figures below come from the schematic. The first sizes are those of `fa_sync_flop` in commit 96be846, and they miss the ten-year MTBF at ss by far. With the present sizes the MTBF at ss with 0.30 fF is about 6500 years, but τ stays above 2.5 ps there, and no size of this flop reaches 2.5 ps.

## Sampler bench

The sampler bench instantiates `fa_sampler` from the sign-off netlist. The clock comes from a 200 Ω source with 15 ps edges through two 4-fin inverters, ckb from the first and ck from the second. The data comes from a 200 Ω source with a 15 ps edge. q drives a 2-fin inverter (4 fins of gate, as the decision flop's input), and every net of the deck carries `{wire_cap}`. q starts low and the clock rises once and stays high, so the master regenerates undisturbed.

The bench moves the data edge against the clock edge. Forty bisection steps from −40 to +40 ps find the metastable offset to within 7e-23 s. Pairs of runs then sit 1e-15, 1e-16, 1e-17 and 1e-18 s before and after it. The resolution time t_r of a pair runs from the clock's crossing of vdd/2 until the two q waveforms are vdd/2 apart. A pair is used because q hangs below vdd/2 while the latch is metastable, so a run that resolves low never crosses vdd/2. Each early run must end high and each late run low, and t_r must rise at every decade. The fit is t_r = −τ · ln(2|dt| / T0), so T0 is the window extrapolated to the clock edge. It takes up the clock-to-q delay and is therefore much wider than the latch's true aperture. Only the MTBF that it gives together with τ carries meaning.

The deck runs with trap integration, a 0.1 ps maximum step and reltol = 1e-5. With the default reltol, at ss a run 1e-19 s early of the metastable offset was not taken. Even at 1e-5 the step control's spread reaches about 1e-19 s, which is why the smallest offset is 1e-18 s. At 1e-14 s the latch starts outside its small-signal range, and at ss with 0.30 fF that decade added 12 % less time than the last one. A 10 GΩ shunt on every node (`rshunt`) lets the operating point solve at ff, −40 °C. The bench takes 54 to 61 s of CPU a corner.

The figures were made with `signoff sim signoff/peafly.toml sampler --corner ss --at wire_cap=0.3e-15`, and likewise at 0.15 fF and at tt and ff, on the sub-circuit as it now stands in the adder's netlist; the first sizes' runs used a copy of `fa_sync_flop` under the same name.

## Results

The MTBF column of this table is at a resolution time of 125 ps, which the bench used before the adder's timing was measured; the bench now prints it at 106 ps.

| Sizes | Corner | Wire load | τ (ps) | T0 (ps) | MTBF (years) | CPU (s) |
|---|---|---|---|---|---|---|
| first | ss | 0.15 fF | 10.69 | 8.6 | 2.2e-5 | 56 |
| first | ss | 0.30 fF | 13.89 | 10.3 | 1.3e-6 | 54 |
| first | tt | 0.15 fF | 7.02 | 8.2 | 0.011 | 56 |
| first | ff | 0.15 fF | 4.80 | 7.9 | 41 | 57 |
| present | ss | 0.15 fF | 3.33 | 225 | 1.4e5 | 54 |
| present | ss | 0.30 fF | 3.56 | 442 | 6.5e3 | 60 |
| present | tt | 0.15 fF | 2.29 | 294 | 3.0e12 | 59 |
| present | ff | 0.15 fF | 1.60 | 391 | 3.4e22 | 61 |

The time each decade adds still grows slightly at the smallest offsets. At ss with 0.30 fF the last decade added 8.42 ps (τ = 3.66 ps), against 3.56 ps from the fit. Taken from the 1e-18 s point onward, that slope gives an MTBF of about 4100 years.

With 0.30 fF at ss and the present sizes, the metastable offset is −7.5 ps (−3.0 ps with the first sizes). The data must therefore lead the clock's source edge by 4.5 ps more.

## Resizing

The master's pair was enlarged, and the clock devices of its feedback stack were moved to the rails. With the clock device next to m, the stack's inner node and its wire load hang on m through an on switch while the pair regenerates. The sizing runs used a shorter search (24 bisection steps, offsets from 1e-14 to 1e-17 s) at ss with 0.30 fF, which reads 0.3 to 0.7 ps below the bench.

| Run | Master inverter | Feedback data devices | Feedback clock devices | Master gate | τ (ps) |
|---|---|---|---|---|---|
| first sizes | 2 | 1 | 1, next to m | 1 | 13.2 |
| 1 | 4 | 2 | 2, next to m | 1 | 8.0 |
| 2 | 4 | 4 | 4, next to m | 1 | 6.4 |
| 3 | 4 | 4 | 4, at the rails | 1 | 4.8 |
| 4 | 6 | 4 | 4, at the rails | 1 | 4.5 |
| 5 | 6 | 6 | 6, at the rails | 1 | 4.0 |
| 6 | 8 | 8 | 8, at the rails | 2 | 3.7 |
| 7 | 8 | 8 | 16, at the rails | 2 | 3.3 |
| 8 | 10 | 10 | 20, at the rails | 2 | 3.1 |

A 2-fin slave gate on run 3 raised τ to 5.3 ps, and a 1-fin slave inverter on run 2 raised it to 6.5 ps. A weaker feedback does not help, because the feedback half regenerates as much as the forward inverter (run 4 against run 5).

τ approaches a floor set by the devices' own gate and junction capacitance. A bare pair of cross-coupled lvt inverters at ss with 0.30 fF on each node, started 1 µV from its metastable point and timed from 0.1 mV to 10 mV of imbalance, gave τ = 4.67, 3.56, 3.01 and 2.74 ps with 2, 4, 8 and 16 fins, and slvt devices of 8 fins gave 2.57 ps. A flop of lvt devices built around such a pair, with a transmission gate on m and the slave on mb, stays above these figures, so 2.5 ps at ss with 0.30 fF is out of reach at any practical size. slvt devices would lower the floor, but they were not tried in the flop. Run 7 is kept. Run 8 gains 0.15 ps for 16 more fins, 4 of them of gate on each clock line.

| Devices | First | Present |
|---|---|---|
| master gate (Nmn, Nmp) | 1 fin | 2 fins |
| master inverter (Nmip, Nmin) | 2 fins | 8 fins |
| feedback data devices (gate on mb) | 1 fin, next to the rail | 8 fins, next to m |
| feedback clock devices | 1 fin, next to m | 16 fins, at the rails |
| slave | unchanged | unchanged |

ck and ckb now each carry 20 fins of gate instead of 4. In the deck the 4-fin clock inverters then give a 16 ps edge (10 to 90 %) at ss instead of 8 ps, so the driver of the output clock must be sized for that load.

## Short clock pulse

The output clock can be high for as little as one phase step. At ss with 0.30 fF and the present sizes, a deck from the bench's deck writer gave ck two pulses 30.7 ps high at the sampler (vdd/2 to vdd/2), with d's source edge 80 ps ahead of the first clock source edge (rising) and 100 ps ahead of the second (falling). q took each value cleanly. It was 0.6648 V after the first pulse and 0.0001 V after the second. While ck was low, the master followed d through its transmission gate, with m crossing vdd/2 22 ps after the start of d's falling source edge.

The sampler has not been placed in the adder, and neither the duty bench nor the switching bench has run with it. Mismatch draws and the temperature crossings were not run.
