# VCO band steps and the top-band overlap

The band capacitors add linearly to each ring node, so a step of the least significant capacitor is a far larger share of the node at band 15 than at band 0. With binary weights over the 3.6x range that the corners need, the step between adjacent bands runs from 1.05x at band 0 to 1.19x at band 15 (ff), while every band spans about 1.13x to 1.23x. Equal ratios cannot be reached with four linearly weighted capacitors, so the weights and the span were set for the worst pair instead.

| Attempt | Sizes | Least overlap | Where |
|---|---|---|---|
| 1 | ring 32 fins, keeper 29 fins at l=20n, header 64 fins, capacitors 18, 39, 81, 171 fins, no fixed capacitor | 0 % (−0.4 %) | bands 13 and 14 at ff, top band at 10.0 GHz |
| 2 | as 1 with capacitors 19, 39, 75, 164 fins and a 18-fin fixed capacitor | 4 % | bands 14 and 15 at ff, 125 C, 0.665 V |
| 3 | as 2 with capacitors 18, 38, 74, 158 fins, a 24-fin fixed capacitor, keeper 40 fins at l=40n, header 80 fins | 9 % | bands 13 and 14 at ff |
| 4 | as 3 with a 37-fin keeper | 19 % | bands 13 and 14 at ff |

Attempts 1 to 3 were seen in sweeps of all sixteen bands at vctrl = 0.15 V and vdd − 0.15 V, attempt 4 in the vco bench at tt, ss and ff. The weights are super-binary (1 : 2.1 : 4.1 : 8.8), which makes the least significant step smaller at the top and puts the spare capacitance into the carries, and they were chosen by a fit of the sweep at each corner to a node capacitance that is linear in the fins switched on. The fixed capacitor lowers band 15, where ss has 8 % of margin above 4 GHz, and shrinks the top steps. The weaker keeper widens every band, which costs gain: Kvco at 4 GHz came to 2.6 to 2.9 GHz/V against about 2.5 GHz/V, and a 40-fin keeper, which would meet it, leaves 9 % at ff.

The whole ring was then doubled in width (every device and capacitor), which keeps the frequencies and doubles the power for lower thermal noise. The gain stays high where 4 GHz falls in the middle of a wide top band: 3.1 GHz/V at ss in band 15, and 4.3 GHz/V at ss and -40 C in band 13, where the curve is steepest, against 2.5 GHz/V at tt and 2.4 GHz/V at ff, 125 C and 0.665 V.

At vset the keeper carries 67 to 70 % of the ring current, and the ring supply sits at 0.80 vdd at tt (0.560 V), 0.79 vdd at ss and 0.80 vdd at ff, from decks of the bench's form with the supply currents probed. It falls to 0.75 vdd with the header off and rises to 0.86 vdd at vctrl = 0.15 V, where the ring's own current drops 95 mV across header and keeper. A ring closer to the supply needs a wider header and keeper together, which was not tried.
