# First fb edge after a restart, against the guard time

The divider's fixed delay from its clocking phase to fb is 46 to 49 ps at ff, 64 to 66 ps at tt and 90 to 92 ps at ss in the div bench. The counter used to start on the first phase to rise after the reference edge, so the first fb edge reached the PFD one fixed delay plus up to one phase step after its reference edge. In the model's relock runs the first compared error after a 1 µs loss of reference was 71 to 112 ps at ff (N = 8 and 9), against a guard time of about 110 ps at ff. In the div bench's restarts at the lock point of every ratio, the first fb edge on that divider came up to 107 ps late at tt and 142 ps late at ss.

The clock select now takes the last phase to rise before the sampling instant, one phase step ahead of the phase it took before. The first fb edge then lands at that phase's edge plus N VCO periods plus the fixed delay, so you can expect it between one phase step less than the fixed delay and the fixed delay after the reference edge. The sampling instant lies a few picoseconds before the reference edge, which moves both ends a little earlier.

| Corner | First fb edge in the div bench | Guard time less 40 ps |
|---|---|---|
| tt | +0.1 to +55.6 ps | 115 ps |
| ss | +18.6 to +78.4 ps | 176 ps |
| ff | −15.8 to +42.2 ps | 70 ps |

These are schematic figures from the div bench, over four release phases in one phase step at each ratio from 8 to 16. The loop model now starts the count on the last of the eight phases at or before the edge. The model bench's relock runs on the new divider (22 December 2026) put the first compared edge at 8.7 to 69.4 ps at tt, 32.5 to 94.6 ps at ss and −10.9 to 51.3 ps at ff, at least 58 ps inside the guard time at every corner.
