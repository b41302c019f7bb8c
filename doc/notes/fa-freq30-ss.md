# One wrong period after FREQ 30 to 16 at ss

In the switching bench at ss (nominal devices), the load from FREQ 30 to 16 gave the periods 30, 30, 24.1 and then 16 steps, and the 24-step period had a high time of 15.8 steps. The bench reported it as a load whose new period never holds (cycles = 99).

Probing the same deck showed that the words were written correctly but late. `commit` was decoded from the count flops through a NOR3 with three series PMOS, and at the count step from 2 to 1 it rose 99 ps after ck3. The write enable followed at 127 ps and the word latches at 151 ps, which left the shared adder 96 ps before the commit edge. The carry into the high part had not settled, so count B took the old high time plus one cycle. Path B then fired 16 steps after the A edge, together with the next A edge, and the XOR swallowed that output edge.

The commit is now registered. A NOR3 decodes it from the next count (the D inputs of the count flops) during the previous cycle, a flop on ck3 holds it, and two inverters drive it. It rises 58 ps after ck3 at ss, the write is done 100 ps into the cycle, and the same deck gives 30, 30 and then 16-step periods with a high time of 8 steps. Runs: switching bench deck `dmode` at ss, before and after the change.
