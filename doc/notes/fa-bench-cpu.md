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
