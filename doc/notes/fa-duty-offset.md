# Duty offset of the hand-written adder

A nominal tt run of the hand-written adder at FREQ 16 and Dmode 0 gave high times 2.8 ps longer than half the period, and every Dmode had about the same offset (+0.56 % of the period). The first two mismatch draws of the duty bench read +0.3 to +1.1 %, so the offset alone would have taken a third of the duty limit. The devices now carry their junction geometry, and path B's toggles now load path A's, which both move the edges against the earlier netlist, whose offset at Dmode 0 was +0.8 ps.

Drawing the edge-setting devices as parallel units brought the offset to +1.8 ps. The output XOR then set the rest, and three nominal runs of 3.6 ns at tt gave these high-time errors over three periods.

| XOR pull-up and pull-down fins | High-time error |
|---|---|
| 6 and 4 | +1.5 to +2.1 ps |
| 6 and 6 | −4.2 to −4.4 ps |
| 5 and 4 | −0.8 to −1.5 ps |

The lighter XOR (one unit of 3 and 2 fins beside one of 2 and 2) held Dmode 0 within 1 ps, but the first two mismatch draws of the duty bench then read −0.84 and −0.73 % at Dmode 7 against −0.34 and +0.09 % at Dmode 0. The weaker pull-up clipped the one-step pulse by about 3 ps more than it moved the wide ones, while the nominal runs before it had shown Dmode 7 only 0.12 % below Dmode 0 with 6 fins up. The XOR is back to two units of 3 and 2 fins, which leaves the nominal offset near +1.8 ps at every Dmode at tt, and the duty bench reports what remains.
