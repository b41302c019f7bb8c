# Duty loads drifted off their windows under mismatch

The first run of the shortened duty bench at ss stopped on seed 6 with periods per Dmode of 2, 2, 3, 1, 3, 2, 2, 2. The loads were timed from a 4 GHz phase step, but that draw's VCO ran at 4.12 GHz at the control voltage found for nominal devices, so the output period was 15.5 steps of the assumed size. Over the 228 steps of the sweep the loads drifted by more than the two steps of margin that the cycle model leaves, and the Dmode 3 load was taken one period late.

Each draw now first runs its own VCO alone for 2.6 ns and times the loads from that frequency. The eight draws at ss ran from 3.93 to 4.12 GHz.
