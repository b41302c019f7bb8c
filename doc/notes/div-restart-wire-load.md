# Divider restart at doubled wire loads

With 0.30 fF on every local net, one restart of the div bench at ss came 31.6 ps early against a phase step of 31.2 ps at 4 GHz. The samplers had seen phase 1 still high 48 ps after it fell, so they picked phase 5, which had risen 40 ps before the reference edge. The delay from a phase to its latch node (dv, the input inverter, the pass gate, sl) was 17 ps at ff, 22 ps at tt and 34 ps at ss with 0.15 fF, and 48 ps at ss with 0.30 fF, while the enable path from ref to en took 9 to 16 ps. The 40 nm input inverter, which sets the sampling instant, slows far more than the enable path at ss and under load, so the sampling instant moved from about 5 ps before the reference edge at ff to about 36 ps before it at ss and 0.30 fF. A restart stays within a phase step only while that instant lies between 0 and 31 ps before the edge.

Three attempts were made on the input inverter, judged in restart decks of the bench at 4 GHz (worst first-edge error over the bench's four release phases).

| Input stage | ff, 0.15 fF | tt, 0.15 fF | ss, 0.30 fF |
|---|---|---|---|
| one inverter, l = 40 nm (before) | 22.7 ps | 20.0 ps | −31.6 ps (missed) |
| three inverters, l = 20 nm | 14.0 ps | not run | −45.7 ps (missed) |
| one inverter, l = 20 nm | 22.7 ps | 28.7 ps | −15.2 ps |
| one inverter, l = 30 nm (kept) | 22.7 ps | 20.0 ps | −15.0 ps |

The chain of three was slower than the single 40 nm inverter, and more so under load. The 20 nm inverter met the row but left 2.6 ps at tt. With the 30 nm inverter, a sweep of eight release phases across the step gave first-edge errors from −3.9 to 25.7 ps at ff and 0.15 fF, −9.9 to 19.0 ps at tt and 0.15 fF, and −21.0 to 4.6 ps at ss and 0.30 fF. That leaves about 5 ps on each side of the step at the two ends. A wider margin needs a sampling instant that tracks the enable path over the corners, which this sampler does not give.

At the crossings of the specification's ranges the div bench on the 30 nm inverter counted right and gave a worst restart error of 24.2 ps at ss and −40 °C (17.2 ps before) and 18.6 ps at ff, 125 °C and 0.665 V (18.6 ps before).

Seen in the div bench at ss with `--at wire_cap=0.3e-15` and at the two crossings, and in restart decks of the bench with the sampler nodes probed.
