# Power bench run time

The power bench took 5.9 CPU-minutes at tt in the CI check of 21 December 2026, against 2 in the plan. A run of that bench here took 354 CPU-s: the vctrl search 125 s (the survey of four bands, the bracket of three and two one-point secant runs, each with 1.5 ns of start-up before its first point), the rest run of the bias and pump 31 s, and the whole IP for 6.5 ns at 5 ps steps 220 s (about 34 CPU-s a nanosecond).

The averaging window was one reference period centred on the first compared edge (2.5 to 6.5 ns). The adder gives its first whole output period at 1.65 ns, whether rstb rises at 0.2 or 0.8 ns, and the supply current averaged over half-nanosecond slices is flat from there on within 0.5 %, apart from the slice of the compared edge. The window now ends 1.2 ns after the compared edge and starts at 1.7 ns, so the run is 5.7 ns long, and the bench checks that the output period across the window's start is already the output's own. On the waveform of the old run the two windows give 1.1249 and 1.1243 mW.

The secant runs of the search now measure from 0.75 ns after the supply ramp instead of 1.65 ns. Near 4 GHz the ring is within 0.01 % of its final frequency by then (0.4000 V gave 4.0102 GHz against 4.0106 GHz before), against the search's 0.2 % tolerance. The survey and bracket keep the full start-up, because a low band from a cold start is still 2 % off at 0.5 ns.

The run after the change gave 1.1245 mW against 1.1249 mW, and took 282 CPU-s (281 s of wall time), with the machine's eight cores loaded by other runs (load 8): the search 89 s, the pump rest 24 s and the whole IP for 5.7 ns 168 s. The whole IP for one reference period is still most of the bench, and a window of one reference period cannot come under about 140 CPU-s on its own, so the plan's 2 CPU-minutes is not met (`signoff sim signoff/peafly.toml power --corner tt`, PEAFLY_JOBS=1).

## Phase lock in the window

The divided edge lay 72.8 ps after the reference at the compared edge, outside the 20 ps lock window. The restart starts the count on the first phase after the reference edge, so the first divided edge comes late by the divider's own delay and part of a phase step, which the loop takes about nine reference cycles to remove. The lone UP pulse of the first reference edge, which the guard ends, also went into the filter, because the pump was on from the start.

The pump now comes on 0.4 ns after the first reference edge, as the controller enables it after a restart, and a run of the loop alone (`ip/peafly_loop.spice`, with the adder's input stages as loads) from the same start finds where the first divided edge lands. Every reference edge after the first is moved by that offset, so the compared edge meets the divided one, and the pump closes the loop through the window. The bench fails when the divided edge lies more than 20 ps from the reference there, and prints the error as fb_error_ps.

At tt the loop alone put the first divided edge 86.1 ps late, and the whole IP then met the moved reference edge with fb 7.5 ps early. The power came out at 1.1193 mW, with the VCO at 3.9924 GHz and the output at 1.9962 GHz. The run of the loop alone cost 56 CPU-s, and the bench took 374 CPU-s against 282 s without it, on the same loaded machine (`signoff sim signoff/peafly.toml power --corner tt`, PEAFLY_JOBS=1).

After the divider was mended for 0.30 fF, the same run gave 1.1196 mW with fb 7.5 ps early (first divided edge 86.2 ps late on the loop alone), in 314 CPU-s and 313 s of wall time.
