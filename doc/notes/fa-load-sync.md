# Word write too late for the commit edge at ss

At ss with mismatch, six of the eight duty draws loaded some Dmodes wrongly: the first period after the first load had B one cycle late, and after every load that took `load` low the second period fell back by one step. The nominal run at ss was correct.

Probing seed 1 showed the cause. `commit` (count A = 1) was decoded through two inverters and a NOR3 of 1 fin, 60 ps after the ck3 edge, and the write enable, which drives 24 fins of write gates from a NAND3 of 1 fin, rose 117 ps after it. The word bits changed 154 ps into a 247 ps cycle, and the high part of the shared adder (H/8 plus the carry) had not settled when count B was captured, so count B took FREQ/8 − 1 instead.

Sampling load on ck3 instead of ph5 did not help by itself. The fix shortens the path without adding devices: `commit` is decoded straight from the flop nodes with a 2-fin NOR3, the write enable is driven by a 3-fin NAND3 and 6-fin inverters, and the word latches and operand selectors have 2-fin outputs. The synchroniser stays on ck3, so the word latches are open for the whole cycle before the commit.
