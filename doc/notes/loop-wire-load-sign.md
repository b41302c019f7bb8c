# Loop sign check at doubled wire loads

With every local net at 0.30 fF the loop bench at tt gave locked_cycles = 0, so the lock_typical and lock rows fail there, although the settling run held 16 locked edges and the transistor run counted right. The transistor run's errors after the 55 ps step were -46.2, -37.3, -26.9, -17.1, -9.2, -2.7, 2.1 and 5.5 ps, against -47.3 to 4.5 ps at 0.15 fF, so the loop responds almost exactly as before. The bench judges the sign of the correction on every edge more than 5 ps from zero after the step. The last edge, at 5.5 ps, overshoots zero while the filter still takes +0.03 fC, so the check fails on it. At 0.15 fF that edge lay at 4.5 ps and was not judged.

The settled offset grew from 9.9 to 11.9 ps, and the edge that crosses the threshold is part of the loop's normal overshoot toward that offset. Judging the sign against the deviation from the settled offset, not from zero, would pass this run, but that is a change to the loop bench's criterion and has not been made here.

Seen in the loop bench at tt with `--at wire_cap=0.3e-15` (runs loop.tt.w015 and loop.tt.w030 of doc/margins.md).
