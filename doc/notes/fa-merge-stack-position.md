# Duty error followed the merge stack, not the VCO

At ss the mean duty error over mismatch draws depended on the phase that path B used: −1.18 % at Dmode 1 (ph7), −0.80 % at Dmode 2 (ph6) and about zero at Dmode 0 (ph0). The VCO's phases were measured in the last control-voltage run of the duty bench at each corner, with the adder's input load on every phase, and their rising edges lie within 0.01 ps of k·T/8 at tt, ss and ff. The VCO was therefore not the cause.

A nominal ss run probed from the phases to the toggle clock of path B. From ph0 the clock rose 34.7 ps after the phase, and from ph7 29.9 ps after it. The eight gated pulses were merged by two NOR4 gates and a NAND2. A pulse that entered a NOR4 at the input beside the supply had to discharge the three internal nodes of the PMOS stack with the output, and a pulse into the lower input of the NAND2 had to charge its internal node. Each phase was thus timed by its place in the stacks (ph0 slowest, ph7 fastest), by up to 5 ps at ss.

The merge is now one node with eight equal pull-downs and a weak PMOS load at three times the minimum length, followed by an inverter. The weak load draws current only while a pulse passes. In a nominal ss run of the duty schedule the mean error at Dmode 0 to 6 fell from −1.02 % (worst, Dmode 1) to within ±0.05 %. Dmode 7 stays at −0.66 %, which is the loss of the one-step pulse in the XOR and the output buffer.
