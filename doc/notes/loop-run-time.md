# Loop bench run time

The loop bench took about 16 CPU-minutes at tt, almost all of it in one chain of runs: the band search, the oscillator fit, three 250 ns rest runs of the bias and pump, a 373 ns settling run, the start probe and a 45 ns transistor run at 2 ps steps. It took 27 minutes of wall time locally, and in CI, where every bench runs at three corners at once, signoff stopped it at 30 minutes at every corner.

Most of the settling run's length comes from its start at vset with the preset, 4.7 % off frequency at tt, which is where the controller leaves the loop. The linear loop's settling time to 10 ps is then 326 ns at tt and 476 ns at ss. A start on the lock voltage with only the 100 ps error would settle in 85 ns, but it would not show the loop pulling in from its preset, so the settling run keeps the start at vset and runs beside the transistor runs instead of before them. Its tighter relative tolerance (1e-4) cost a third of its CPU time and moved no edge by more than 0.1 ps over the first 60 ns at tt, so it was dropped.

The transistor run now starts where the transistor ring runs at N × 250 MHz (see the note on its start) and does not wait for the settling run, so the two run side by side. The bias and pump rest states are computed side by side, once on the searched lock voltage with the pump enabled for the transistor runs, and once on vset in preset for the settling run. The two frequency probes run side by side and stop 2.5 ns after the start edge, and the transistor runs take 3 ps steps at most (6.5 s of CPU a nanosecond at tt against 8.4 s at 2 ps), falling back to smaller steps only where ngspice stops (see the note on time step collapse).

At tt the chain that sets the wall time is now the band search (44 s), the fit (16 s), the pump rest (13 s), the frequency probes (19 s), the lock probe (29 s) and the transistor run (241 s), 6.0 minutes in all, and the bench took 7.6 CPU-minutes and 6.1 minutes of wall time with three workers. At ff the transistor run stopped at 13.3 ns with 3 ps steps, and the probes and the run were repeated at 2 ps, so the bench took 16.8 CPU-minutes and 13.3 minutes of wall time. Seen in the loop bench at tt, ss and ff.

With the settling run back on vset and the ff runs started at the smaller steps, the bench took 12.2 CPU-minutes and 8.1 minutes of wall time at tt, 15.5 and 9.2 at ss, and 14.2 and 11.3 at ff, each with two workers and beside other benches (`signoff sim signoff/peafly.toml loop` at each corner, 20 December 2026).
