# Whole-transistor lock at tt

`make lock-full` runs the loop deck (`ip/peafly_loop.spice`: bias, pump, filter, VCO, divider and PFD, with the adder's input stages as loads) on transistors at tt. It starts from preset codes with vctrl at vset, the guard low and the reference 100 ps ahead of the divider's first edge, and runs for the linear loop's settling time to 10 ps plus 40 ns. It writes `build/lock_full/result.json` and the plot `doc/plots/lock_full_tt.png`.

![Whole-transistor lock at tt](plots/lock_full_tt.png)

## Result

The run of 20 December 2026 on the schematic at tt locked. It was made on the earlier blocks, before junction capacitance was added to every device and before the VCO's bands were redesigned, so its figures do not describe the present design. A run on the present blocks was started and had not completed when this record was last written. These figures come from that run's `result.json` and its saved waveforms.

| Item | Value |
|---|---|
| Devices in the loop deck | 596 |
| Band, pump code, ratio | 9, 7, N = 12 |
| Simulated time | 379 ns (333 ns of linear settling time to 10 ps, plus 40 ns) |
| CPU time | 55.4 minutes, one ngspice thread |
| Phase error at the first compared edge | 357 ps (fb late) |
| Largest phase error | 676 ps, at the seventh edge |
| Phase error stays inside ±20 ps from | 269 ns |
| Phase error stays inside ±10 ps from | 313 ns |
| Locked edges at the end (±20 ps) | 28 |
| Phase error at the last edge | 3.7 ps |
| vctrl over the last four reference periods | 0.2784 V |

The first error is larger than the 100 ps step because vset puts band 9 at 2.859 GHz, 4.7 % below the 3 GHz target, so the error grows until vctrl has moved. The error then falls without overshoot. The slow tail comes from the filter zero (17.5 kΩ with 5 pF, 87.5 ns), as in the linear loop.

The run's length was set with the linear loop's frequency offset of the wrong sign, which gave 333 ns to 10 ps. With the sign corrected, the linear loop (`model/loop.py`, pump code 7 at its nominal 17.5 µA, Kvco 2.46 GHz/V from the cubic fit) gives a largest error of 671 ps and 326 ns to 10 ps, against 676 ps and 313 ns in this run.

The settled vctrl agrees with the 0.2785 V at which the VCO bench's search measured 2.999 GHz in band 9. The cubic fit of the band over six points, which the older settling run used, put lock at 0.275 V.

## What it means for CI

At 55 CPU-minutes for one corner, the whole-transistor run is well over the 30 minutes a corner that CI allows. The loop bench therefore uses the two-run form at every corner: the settling run with the behavioural oscillator and divider fitted to transistor runs at the same corner, then ten reference cycles on transistors alone, started in lock. `make lock-full` stays a make target outside CI.

## Earlier attempts

| Attempt | Outcome |
|---|---|
| First | stopped, because the pump started from a state that was not at rest (see `doc/notes/loop-transistor-start.md`) |
| Second | stopped at 108 ns, because it ran at low priority beside a sign-off run and the working session ended |
| Third | completed, with the result above |
