# Time step collapse at a reference edge

The ten-cycle transistor run of the loop bench stopped at 7.03 ns with "Timestep too small", a time step of 2.5e-24 s, at the exact time where the reference's PWL source began a falling edge. The same stop came with gear integration, a larger gmin, shunt resistors on every node and reference edges rounded to whole picoseconds, so it is no convergence fault of the circuit. ngspice cuts the step to land on each breakpoint and here was left with a remainder far below its least step.

The loop and power decks now set `minbreak=1e-14`, which merges breakpoints closer than 10 fs, and the run goes through. Seen in the loop bench at tt.
