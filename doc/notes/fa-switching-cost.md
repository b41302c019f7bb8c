# Switching bench over its CPU budget

The switching bench is allowed 6 CPU-minutes a corner. In the CI check of 21 December 2026 it took 15.6 CPU-minutes at tt and 21.6 at ff. Nearly all of it is transient time of the VCO, the adder and the output buffer (about 2400 devices), which costs 15 to 37 CPU-s a simulated nanosecond at a 5 ps maximum step, depending on the corner and on the machine's load. The rest is the search for the band and vctrl that give 4 GHz (74 to 105 CPU-s), which the bench shares with the duty bench's code.

## What was cut

Every load, release and measure stays. The bench now runs three transients where it ran three before, but shorter:

| Run | Before (ns) | After at tt (ns) | Contents after |
|---|---|---|---|
| origin, now heal | 1.6 | 2.6 | Corrupted start with rstb high, the clock and the output's lag |
| dmode, now freq30 | 20.4 | 14.2 | FREQ 30, 30 to 16 with A on phase 4, 16 to 17, the late load, release at 0 with load high |
| freq64 | 11.1 | 13.7 | FREQ 64, 64 to 16, Dmode 7, Dmode 0, release at 6 with load high |
| Total | 33.1 | 30.6 | |

- The corrupted start used to open the dmode run and was followed by a reset and a release at 3.5 ns. It now fills the run that gives the clock, which was extended from 1.6 to 2.6 ns, and both load runs release rstb one VCO cycle after the clock's origin.
- The Dmode loads moved to the freq64 run, so the two load runs take about equal time and the wall time on two workers is set by 14 ns instead of 20. Each load keeps its old and new words, its offset from its A edge and that edge's phase.
- The first load of a run may come in the first period after the release once its offset clears the output's lag (FREQ 30 at every corner).
- A release's check ends one step after the output rise that its third A edge gives, about 58 steps after the release, instead of a fixed 2 ns.
- The decks store only the probed vectors. On the 2.6 ns heal deck at tt this cut the CPU time from 55.2 to 44.7 s, with every edge of ph0 and the output the same to within 0.01 ps. Every other deck that stores all its vectors can save the same, the duty bench's and the VCO search's among them.

An 8 ps maximum step cut the same deck to 45.2 s, but it moved the output's edges by up to 12 ps, more than the quarter step (7.8 ps) the checks allow, so it is not used.

## What is left

The loads cannot be packed closer. Each next load must wait for its predecessor's ack and for the rise of the last held period, and a load that misses an A edge waits for the next one, which at FREQ 64 is 64 steps later (the FREQ 64 to 16 load waits a whole period for its predecessor's ack). The late load must sit on phase 6, which A reaches about six FREQ 17 periods after that load. Two runs are cheaper than one run with four releases, because each run's first release overlaps the VCO's start.

## Runs

Each run is `signoff sim signoff/peafly.toml switching --corner C` with PEAFLY_JOBS=1, so the three transients ran one after another. The machine carried a load average of 5 to 8 on its 8 cores throughout, which moved the CPU time of the same deck by up to a third between runs.

| Bench | Corner | cpu_s | wall_s | Wall time of each transient (s) |
|---|---|---|---|---|
| Before (commit bec32b2) | tt | 734 | 746 | origin 28, dmode 379, freq64 261 |
| Before, repeated beside the runs below | tt | 923 | 926 | origin 43, dmode 518, freq64 259 |
| After | tt | 822 | 868 | heal 63, freq30 288, freq64 419 |
| After | ss | 705 | 719 | heal 59, freq30 339, freq64 246 |
| After | ff | 1110 | 1124 | heal 98, freq30 519, freq64 413 |

On two workers the wall time is the VCO search, the heal run and the longer load run, which from these runs is about 580 s at tt, 475 s at ss and 710 s at ff on the loaded machine. The budget of 6 CPU-minutes a corner is not met. The cut is about 7 % of the simulated time and a fifth of the CPU time a nanosecond, and the repeated tt run shows 11 % less CPU time than the bench before.
