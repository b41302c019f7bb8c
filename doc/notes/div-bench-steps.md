# Divider bench time step

Eight PULSE sources put a breakpoint at every corner of every phase, and ngspice restarts with a small step after each one, so the first bench averaged 1 ps steps and cost 5.7 s per ns. The phases are now sines squared by an inverter and driven through a buffer like the VCO's divider buffer, which has no breakpoints and halves the cost.

With a maximum step of 4 or 5 ps, the runs at ff and 11.2 GHz stopped with "timestep too small" at the squaring inverter. The step is now at most a thirtieth of the VCO period (3 ps at 11.2 GHz). The end-time check compares a time printed to six digits, so the bench now ends every run on a whole tenth of a nanosecond to avoid a false short-run failure.
