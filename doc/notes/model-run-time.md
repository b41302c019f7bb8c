# Model bench run time

The model bench ran every block run one after another on one thread, and took 10.5, 12.6 and 14.1 CPU-minutes at tt, ss and ff in the CI check of 21 December 2026, with as much wall time. The `pump_leg_size` fault runs the bench at each corner in turn, so it held CI for 36 minutes. A run at tt here (633 CPU-s) spent its time as follows:

| Runs | CPU-s at tt |
|---|---|
| VCO at vset, 16 bands (19.1 ns) | 101 |
| VCO at both window ends, 16 bands (36.7 ns) | 137 |
| VCO around the lock points, 17 points (20.2 ns) | 95 |
| Ring impulse sensitivity, 20 kicks | 76 |
| PFD and pump charge against error | 50 |
| Adder and buffer transient and their frozen-point runs | 49 |
| Divider restarts at 4 GHz | 31 |
| Ring noise at 16 bias points | 29 |
| Divider transient and its frozen-point run | 17 |
| Idle pump, static currents at three codes, pump, filter and PFD noise | 44 |

Every VCO point holds 1.1 ns and takes 4 to 5 CPU-s, because the 2.5 ps step binds the whole time the ring runs.

## What changed

The bench now queues its runs on `PEAFLY_JOBS` workers, one ngspice run a worker, and starts each run as soon as the runs it needs have ended. The divider restarts, the idle pump, the charge run and the static currents run beside the VCO runs, and the noise runs beside each other. The relock and loop figures are worked out while the noise runs go.

Each VCO step run was first split into one run a worker. At ff with two workers the first point of the second run then started cold instead of following its neighbour, and Kvco at N = 13 (band 8) came out 2.41 GHz/V against 2.71 GHz/V, so the least bandwidth fell from 9.71 to 8.92 MHz. The VCO runs are therefore kept whole, and the figures no longer depend on the number of workers.

The window ends are measured only on the bands that the search picks at some N (8 of the 16 at tt and at ss), because no figure reads the others. With `PEAFLY_MODEL_PLANT_ONLY=1`, which `scripts/pump_table.py` uses, every band is still measured.

The divider and adder noise runs take their phases at the locked frequency, 16 × 250 MHz, instead of the free-running frequency of the kicked ring (4.0020 GHz at tt), so they no longer wait for the ring run.

## What was kept

The hold of each VCO point was kept. After a step in the low bands the frequency still moves by 0.05 to 0.2 % between 0.5 and 0.8 ns, and Kvco comes from a 24 mV pair, where 0.1 % of the frequency is about 7 % of the pair's difference. The start of each VCO run (1.5 ns) was kept as well, because a low band from a cold start is 2 % off at 0.5 ns. Leaving out the window ends of the chosen bands, so that each curve holds vset and the lock pair alone, moved Kvco at lock by up to 8 % through the curve's shape (worked out on the plant of the tt run), so those points stay.

## Figures

| Figure | tt before | tt after | ss CI | ss after | ff CI | ff after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 9.540 | 9.514 | 9.45 | 9.457 | 9.66 | 9.707 |
| bw_max_mhz | 10.320 | 10.355 | 10.46 | 10.497 | 10.32 | 10.389 |
| pm_min_deg | 62.01 | 61.98 | 60.3 | 60.30 | 60.3 | 60.28 |
| relock_ns | 64 | 64 | 64 | 64 | 68 | 68 |
| codes_held | 1 | 1 | 1 | 1 | 1 | 1 |
| jitter_ps | 1.445 | 1.443 | 2.27 | 2.266 | 1.16 | 1.190 |
| VCO, pump, PFD, divider, R1, adder (ps) | 0.677, 0.528, 0.398, 0.815, 0.710, 0.083 | 0.672, 0.528, 0.398, 0.815, 0.710, 0.084 | 1.06, 0.62, 0.57, 1.44, 1.11, 0.15 | 1.039, 0.619, 0.572, 1.441, 1.111, 0.146 | 0.49, 0.47, 0.35, 0.52, 0.68, 0.06 | 0.559, 0.471, 0.353, 0.520, 0.681, 0.056 |
| CPU-s | 633 | 569 | 756 | 627 | 846 | 825 |
| wall-s, one worker | 632 | 561 | | 674 | | 829 |

"Before" at tt is a run of the old bench on this machine, and the CI columns are those of the CI check. Every run after the change was `PEAFLY_JOBS=1 signoff sim signoff/peafly.toml model --corner C`, with the machine's eight cores loaded by other runs (load 6 to 9), which makes CPU times a little longer than on an idle machine.

The bandwidths moved by 0.3 %, because the low end of each chosen band now follows the high end of the previous chosen band instead of its neighbour, and the frequency there has not quite settled. The oscillator's jitter moved by 0.7 to 2 % with the ring's lock voltage in its fifth digit, which moves the kicks' phases in the cycle. The adder's moved by 2 to 3 % with the phases at 4.000 GHz. At ff the oscillator's share came out 0.559 ps against 0.49 ps in the CI check (ring nodes 0.548 ps, ratio of the sensitivity's mean to its rms 0.164), which lifts the total from 1.16 to 1.19 ps. The old bench was not run at ff here, so it is not settled whether that is the same spread of the kicked-ring estimate or has another cause.

After the divider was mended for 0.30 fF, the bench with whole VCO runs gave at tt the same figures apart from the divider's jitter (0.817 ps) in 655 CPU-s and 648 s of wall time on one worker, and at ff on two workers the same figures as on one (divider 0.521 ps) in 730 CPU-s and 502 s of wall time. With the VCO runs whole, their chain (about 60 ns of ring at 2.5 ps steps, 4 to 5 CPU-minutes) sets the wall time, and the bench stays well above the plan's 6 CPU-minutes a corner.
