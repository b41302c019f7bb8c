# VCO phase spacing under mismatch

With every stage inverter, latch inverter and phase buffer of the ring drawn as one device, the VCO's phases alone took 1.15 % of the output period at tt and 1.00 % at ff (the duty bench's vco_phase_3sigma_pct), most of the 1.5 % duty limit. The specification's mismatch is a threshold offset of 10 mV σ on every device whatever its width, so a 64-fin stage inverter carried one offset and set its node's edges with it alone.

The vco bench's match mode runs the VCO alone at 4 GHz with its next-stage loads, under the draws of seeds 1 to 8, and gives the same figure as the duty bench (1.15 % at tt), because the VCO's devices come first in both netlists and so draw the same offsets. You run it with `PEAFLY_VCO_MODE=match signoff sim signoff/peafly.toml vco --corner tt`. PEAFLY_VCO_MATCH_DEVICES keeps the offsets of the devices whose names match a regular expression and sets the rest to zero, and PEAFLY_VCO_SEEDS sets the number of draws.

Offsets on one group at a time, over seeds 1 to 16 at tt, gave the share of each group (3σ of the worst phase, % of the 500 ps output period):

| Devices with offsets | 3σ |
|---|---|
| stage inverters (Nsp, Nsn) | 1.05 % |
| phase buffers to the adder (Nph) | 0.44 % |
| latches (Nlp, Nln) | 0.29 % |
| fixed and band capacitors | 0.19 % |
| header and keeper | 0.004 % |
| buffers to the divider (Ndv) | 0.003 % |
| all | 1.08 % |

The stage and latch devices are now drawn as units of 8 fins and each phase buffer to the adder as four units of 2 fins, each unit with its own offset, as a layout of unit devices would have. The total fins of the ring are unchanged. The wider phase buffers load each node by 12 more fins, which lowered the frequency at a given vctrl by about 1.7 %, so the fixed capacitor was trimmed from 48 to 42 fins. The buffers to the divider stay at one 2-fin unit, and every node still sees the same load.

| Attempt | Sizes | 3σ at tt, seeds 1 to 8 | vctrl for 4 GHz at tt |
|---|---|---|---|
| before | single devices, fixed capacitor 48 fins | 1.15 % | 0.4055 V |
| 1 | stages 8 × 8 fins, latches 4 × 8, phase buffers 4 × 2, fixed capacitor 48 | 0.50 % | 0.3785 V |
| 2 | as 1 with latches 2 × 16 and a 44-fin fixed capacitor | 0.66 % | 0.3971 V |
| 3 | as 1 with a 42-fin fixed capacitor | 0.50 % | 0.4034 V |

Attempt 2 saved 32 device lines but lost more than its latch share predicts. The draws change with the device count, and a 3σ from eight draws is uncertain by about a quarter of its value, so attempt 3 keeps the latches at 4 units.

With attempt 3 the VCO's phases alone take 0.50 % at tt (band 13), 0.48 % at ss (band 15) and 0.53 % at ff (band 10), from the match mode over seeds 1 to 8 at each corner. The tuning figures of the vco bench hardly moved:

| Figure | tt, before and after | ss, before and after | ff, before and after |
|---|---|---|---|
| Range (GHz) | 1.603 to 6.05, 1.601 to 6.06 | 1.316 to 4.39, 1.312 to 4.38 | 1.860 to 8.00, 1.862 to 8.07 |
| Least overlap (%) | 38.3, 39.0 | 44.9, 45.9 | 17.5, 18.9 |
| Overlap of the pairs that carry 2 to 4 GHz (%) | 38.3 to 69.8, 39.0 to 70.2 | 44.9 to 67.2, 45.9 to 67.7 | 24.4 to 69.1, 24.9 to 69.1 |
| f(vset) in each span (%) | 43.9 to 46.9, 43.7 to 46.9 | 47.4 to 48.3, 47.5 to 48.3 | 43.2 to 46.8, 39.7 to 46.8 |
| Kvco at 4 GHz (GHz/V) | 2.48, 2.52 (band 12) | 3.12, 3.12 (band 15) | 2.72, 2.82 (band 10) |
| VCO power at 4 GHz (mW) | 1.09, 1.11 | 0.60, 0.62 | 1.78, 1.79 |

The figures before are those of the CI check of 20 December 2026 on the same ring with single devices, and those after come from `signoff sim signoff/peafly.toml vco --corner C` on attempt 3. The low end of the vset positions at ff is band 2, whose three points (2.366, 2.181 and 2.058 GHz) come from runs that hold each voltage for about two cycles. The VCO now has 314 devices against 108, so its own runs take about 2.7 times the CPU: the vco bench took 505, 478 and 580 s at tt, ss and ff against 3.1, 2.9 and 3.3 minutes in the CI check, and the match mode takes 230 to 345 s a corner.

Kvco at 4 GHz rose by 1.6 % at tt and 3.6 % at ff, enough to move pump codes, so the pump table and the three plants were regenerated with `python3 scripts/pump_table.py` (1929 s of CPU for the three plant runs). 45 of the 144 codes moved, 43 of them by one step. The other two are bands 14 and 15 at N = 15, which ss now reaches in band 15 instead of band 14 (its pick at N = 9 moved from band 8 to 9 as well). From the new plants the script gives 9.54 to 10.32 MHz and at least 62.0° at tt, 9.45 to 10.46 MHz and 60.3° at ss, and 9.66 to 10.32 MHz and 60.3° at ff.

The loop bench at tt on the new VCO and table (`signoff sim signoff/peafly.toml loop --corner tt`) gave 18 locked cycles, 11.2 % agreement and a spur of −66.9 dBc, against 18, 11.6 % and −65.9 dBc in the CI check. It took 1429 s of CPU against 15.0 minutes there. The loop bench at ss and ff, the model bench with its noise runs, and the div, duty, switching and power benches were not run on the new VCO.
