# Duty offset of the hand-written adder

A nominal tt run of the hand-written adder at FREQ 16 and Dmode 0 gave high times 2.8 ps longer than half the period, and every Dmode had about the same offset (+0.56 % of the period). The first two mismatch draws of the duty bench read +0.3 to +1.1 %, so the offset alone would have taken a third of the duty limit. The devices now carry their junction geometry, and path B's toggles now load path A's, which both move the edges against the earlier netlist, whose offset at Dmode 0 was +0.8 ps.

Drawing the edge-setting devices as parallel units brought the offset to +1.8 ps. The output XOR then set the rest, and three nominal runs of 3.6 ns at tt gave these high-time errors over three periods.

| XOR pull-up and pull-down fins | High-time error |
|---|---|
| 6 and 4 | +1.5 to +2.1 ps |
| 6 and 6 | −4.2 to −4.4 ps |
| 5 and 4 | −0.8 to −1.5 ps |

The lighter XOR (one unit of 3 and 2 fins beside one of 2 and 2) held Dmode 0 within 1 ps, but the first two mismatch draws of the duty bench then read −0.84 and −0.73 % at Dmode 7 against −0.34 and +0.09 % at Dmode 0. The weaker pull-up clipped the one-step pulse by about 3 ps more than it moved the wide ones, while the nominal runs before it had shown Dmode 7 only 0.12 % below Dmode 0 with 6 fins up. The XOR is back to two units of 3 and 2 fins, which leaves the nominal offset near +1.8 ps at every Dmode at tt, and the duty bench reports what remains.

## With balanced toggles and a NAND-NAND XOR

The short-pulse fix (note on short output pulses) replaced the XOR and resized the toggles, so the offset was set again. The runs are short decks of the duty cell set from initial conditions with the words latched for Dmode 0 or 7, nominal devices, at ss with the VCO at 4.0 GHz (31.3 ps steps) and at tt at the ss control voltage, which runs the VCO at 5.5 GHz (22.9 ps steps, so the Dmode 7 pulse is shorter than at 4 GHz). Figures are high-time errors over two to four periods, in ps.

| Toggle (units pulling y down, up, stacks down) | XOR first-level NMOS, output NMOS (fins) | tt Dmode 0 | tt Dmode 7 | ss Dmode 0 | ss Dmode 7 |
|---|---|---|---|---|---|
| 3, 6, 2 | 3, 3 | −1.0 to −1.6 | −3.5 to −4.5 | −0.1 to −0.7 | −3.8 to −4.6 |
| 3, 6, 2 | 4, 3 | +1.2 to +1.5 | −1.0 to 0.0 | +3.0 to +3.6 | −0.1 to +0.6 |
| 3, 6, 2 | 4, 4 | −0.8 to −1.0 | −3.0 to −4.0 | | |
| 3, 6, 2 | 5, 4 | +1.0 to +1.5 | −0.1 to −0.8 | | |
| 3, 6, 2 | 4, 3, first-level PMOS 3 fins | −2.2 to −2.9 | −5.4 to −5.9 | | |
| 3, 6, 2 | 4, 3, output PMOS 1 fin | −5.1 to −5.4 | −15.0 to −15.5 | | |
| 4, 8, 2 | 4, 3 | −2.0 to −2.3 | | −1.4 to −1.9 | |
| 4, 8, 2 | 5, 3 | −0.3 to +0.1 | −2.0 to −3.2 | +1.0 to +1.5 | −2.2 to −2.9 |
| 4, 8, 2 | 6, 3 | +1.2 to +1.6 | −0.2 to −0.7 | +3.2 to +3.8 | +0.4 to +1.1 |
| 4, 8, 2 | 5 on top, 6 below, 3 | +0.4 to +1.0 | −1.0 to −1.9 | +2.0 to +2.6 | −0.5 to −1.2 |

With 3, 6 and 2 units the toggle's rising output came 2.6 ps after its falling one at ss, 1.2 ps at tt and 0.5 ps at ff, which moved the offset with the corner. With 4, 8 and 2 it came within 1 to 2 ps at tt and ss. The first-level NMOS sets the one-step pulse, because the node it pulls down at the A edge must come back up at the B edge one step later. Every size that brought Dmode 0 to zero left Dmode 7 2.5 to 4 ps short. The last row is kept. It leaves long high times about 0.1 % (tt) to 0.5 % (ss) long and the one-step pulse about 0.2 % short, which favours Dmode 7, whose spread over the mismatch draws is the largest.

The count-zero enable of phase 0 is no longer late at ss, which moved the offsets there (note on long high times at ss). The XOR's sizes are unchanged.
