# Adder benches over their CPU budgets

The duty bench is allowed 15 CPU-minutes a corner and the switching bench 6. With the hand-written adder (1308 devices) and every device's junction capacitance, one duty draw of 9.9 ns took about 4.3 CPU-minutes at tt, so the eight draws alone need about 35, and the switching bench took 600 s at tt.

The cost is set by Newton iterations, not by the matrix solve. On the first 3 ns of a duty draw at tt:

| Setting | Time points | Iterations | CPU |
|---|---|---|---|
| 3 ps maximum step | 1041 | 4190 | 67 s |
| 5 ps maximum step | 645 | 3558 | 57 s |
| 5 ps, reltol 2e-3, vntol 1e-5, abstol 1e-10 | 648 | 3375 | 57 s |
| 5 ps, KLU | 649 | 3581 | 57 s |

The transient takes the largest step it is allowed, but a longer step needs more iterations, so 5 ps saves only a sixth against 3 ps. The output's high times moved by at most 0.3 ps between the two steps. Looser tolerances and the KLU solver saved nothing, and neither is used.

What was cut without dropping a case: both benches run at 5 ps (duty from 3 ps, switching from 2 ps), the duty release comes at 0.8 ns instead of 1.0 ns, the switching bench lost its separate run of the VCO alone (the origin run gives the period), and its four rstb releases are the two runs' first releases and one release at the end of each run, instead of two at the end of each. Each duty draw still needs two periods of every Dmode (16 periods of 0.5 ns), so a draw cannot be much shorter than 9 ns, and the row asks for eight draws. Neither budget is met.

## With the new datapath

The datapath fix adds about 7 % of transistors to the adder's flattened netlist (2097 against 1963). With the first period after the release no longer late at ss, the duty bench was tried with that period counted, which moves every load 16 steps earlier and shortens each draw by 0.5 ns. The ss run then took 1455 CPU-s (758 s of wall time on two workers), and its first period came out 0.35 % long on average, which set error_pct (Dmode 0 even, 0.93 % mean). The period is left out again. The release now waits for a ph3 edge, which adds up to 0.25 ns to a draw (note on the duty release). The budget of 900 CPU-s a corner is not met, and a draw still cannot be much shorter than 9 ns.

## Where a duty draw spends its time

A profile of the first 3 ns of draw 1 at tt (`rusage all` in the deck) took 631 time points and 2894 Newton iterations, with no point rejected, in 60.3 s. Device evaluation took 52.3 s of it, the matrix factor 4.4 s and the solve 1.2 s. Each iteration evaluates all of the about 2500 BSIM-CMG devices, so the CPU time follows the simulated time of the whole deck, at about 19 s a nanosecond on a quiet machine. Saving only the probed nodes (`.save`) gave the same time points and the same waveforms in 55.6 s, so the decks now store nothing else.

Before this change each draw ran its VCO alone for 2.6 ns from a supply ramp (about 10 s) and then its full deck for about 10.7 ns, with the release at 1.0 to 1.25 ns. The ring then took about 1 ns to start, and the run of the VCO alone could place ph3 up to 6.6 steps off the full run's, because the two decks started differently.

Every duty run now starts with the supply up and the ring kicked (`ring0` at 0 V, `ring4` at vdd, every other node at 0 V, `uic`). The ring runs at its settled period from its second cycle (245 ps, then 250.2 ps at tt), so rstb is held low for three VCO cycles, the least reset the adder takes, and released 4 steps after the first ph3 edge that puts the release at or after 0.8 ns. Each draw's VCO alone runs 1 ns from the same kick at the same 5 ps step, and the frequency is taken from its whole cycles after 0.35 ns. In draw 1 at tt its ph3 edges lay within 0.1 ps of the full run's, and its frequency within 0.06 % of the run's own. The nominal control voltage is found in the same kind of run (every fourth band, then the bracket, held 0.9 ns each after 1.1 ns, at the VCO bench's 2.5 ps step, then a secant of 1 ns runs), in about 50 s instead of 75 s.

| Duty bench, PEAFLY_JOBS=2 | cpu_s | wall_s | error_pct |
|---|---|---|---|
| tt, before (commit bec32b2) | 2135 | 1151 | 1.154 % |
| tt, after | 1945 | 1092 | 1.214 % |
| ss, before (CPU from the CI check, error from the README) | about 2100 | | 1.59 % |
| ss, after | 1877 | 978 | 1.526 % |
| ff, before (CPU from the CI check, error from the README) | about 2640 | | 1.31 % |
| ff, after, with the XOR change of the note on long high times at ss | 2998 | 1555 | 1.541 % |

The runs shared the machine with other benches (a load average of 6 to 7.6 on 8 cores). In the tt run after the change, draws 7 and 8 took 345 s each against 207 to 244 s for the others with the same number of time points, so much of the remaining difference is the load. The per-draw duty errors moved by up to 0.1 % of the period between the two tt runs, because the kicked ring runs 0.1 to 0.2 % faster than the ramped one at the same control voltage and the search now stops at 0.400 V instead of 0.403 V. Every mean moved by less than 0.08 % and every sigma by less than 0.06 %.

The bench still cannot meet 15 CPU-minutes a corner. The row needs 16 periods of 0.5 ns in each of eight draws, which is 64 ns of the whole deck, and at 19 s a nanosecond that alone is about 20 CPU-minutes. Each draw also needs three VCO cycles of reset, two cycles of the synchroniser and one left-out period before its first counted one.
