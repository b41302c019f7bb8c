# Whole-transistor lock at tt

`make lock-full` runs the loop deck (`ip/peafly_loop.spice`, bias, pump, filter, VCO, divider and PFD, with the adder's input stages as loads) on transistors at tt, from preset codes and vset, with the guard low and the reference 100 ps ahead of the divider's first edge, for the linear loop's settling time to 10 ps plus 40 ns. It writes `build/lock_full/result.json` and the plot `doc/plots/lock_full_tt.png`.

## Status

The run has not been completed yet, so no lock result and no lock-full plot exist. What was run:

| Item | Value | Source |
|---|---|---|
| Devices in the loop deck | 596 | counted from the netlists by `scripts/lock_full.py` |
| Band, pump code, ratio | 9, 7, N = 12 | found by the script at tt |
| Run length | 373 ns | linear loop's settling time to 10 ps (333 ns) plus 40 ns |
| CPU per simulated ns | 8 to 12.5 s | transistor loop decks of 8 and 14 ns at tt, one ngspice thread, on an idle machine |
| Estimated CPU of the whole run | 50 to 78 minutes | the two lines above |
| First attempt | stopped | it started the pump from a state that was not at rest (see `doc/notes/loop-transistor-start.md`) |
| Second attempt | stopped at 108 ns of 373 ns | run at low priority beside the sign-off run, so it did not finish within the working session |

Because the estimated CPU time is well over 30 minutes a corner, the loop bench uses the two-run form: the settling run with the behavioural oscillator and divider fitted to transistor runs at the same corner, then ten reference cycles on transistors alone.
