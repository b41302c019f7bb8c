# Whole-transistor lock at tt

`make lock-full` runs the loop deck (`ip/peafly_loop.spice`: bias, pump, filter, VCO, divider and PFD, with the adder's input stages as loads) on transistors at tt. It starts from preset codes with vctrl at vset, the guard low and the reference 100 ps ahead of the divider's first edge, and runs for the linear loop's settling time to 10 ps plus 40 ns. It writes `build/lock_full/result.json` and the plot `doc/plots/lock_full_tt.png`.

![Whole-transistor lock at tt](plots/lock_full_tt.png)

## Result

The run of 21 December 2026 on the schematic at tt (commit b63eebb, with junction capacitance on every device, the redesigned VCO drawn as unit devices and the present pump table) locked. These figures come from that run's `result.json` and its saved waveforms.

| Item | Value |
|---|---|
| Devices in the loop deck | 812 |
| Band, pump code, ratio | 9, 10, N = 12 |
| Simulated time | 287 ns (the linear settling time to 10 ps, plus 40 ns) |
| CPU time | 78.4 minutes, one ngspice thread, run at low priority beside a CI run (91.6 minutes of wall time) |
| Phase error stays inside ±20 ps from | 205 ns |
| Phase error stays inside ±10 ps from | 273 ns |
| Locked edges at the end (±20 ps) | 21 |
| Phase error at the last edge | 9.0 ps |
| vctrl over the last four reference periods | 0.311 V |

The error was still settling towards zero at the end of the run, as the linear loop's settling time to 10 ps predicts. The earlier run of 20 December 2026, on the blocks before junction capacitance and the redesigned VCO, locked in the same way with 28 locked edges after 379 ns and 55 CPU-minutes.

## What it means for CI

At 78 CPU-minutes for one corner, the whole-transistor run is well over the 30 minutes a corner that CI allows. The loop bench therefore uses the two-run form at every corner: the settling run with the behavioural oscillator and divider fitted to transistor runs at the same corner, then ten reference cycles on transistors alone, started in lock. `make lock-full` stays a make target outside CI.

## Earlier attempts

| Attempt | Outcome |
|---|---|
| First | stopped, because the pump started from a state that was not at rest (see `doc/notes/loop-transistor-start.md`) |
| Second | stopped at 108 ns, because it ran at low priority beside a sign-off run and the working session ended |
| Third | completed on the earlier blocks (28 locked edges after 379 ns) |
| Fourth, on the present blocks | stopped with the working session of 20 December 2026 |
| Fifth, on the present blocks | completed, with the result above |
