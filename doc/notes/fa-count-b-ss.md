# Count B changes after the commit edge at ss

The switching bench at ss (nominal devices) failed, while tt and ff passed every load but the late one. In the freq64 run the first period at FREQ 64 had a high time of 40.25 steps instead of 32, and the load back to FREQ 16 gave one period of 31.6 steps with a high time of 15.3 before the output settled at 16 and 8. In the dmode run the bench stopped at the first load, because the late first period after the release (note on the first period at ss) left too few periods in its window. After each release the first period lasted 15.6 steps, so the release checks failed too.

A probe of the freq64 deck at ss showed the write working as intended: the decision was high across the commit edge (ck3 at 2.702 ns), and count B took 4 from the second adder. Then, 89 ps later, with ck3 still high and ck7 low, bit 0 of count B rose (2.790 ns), 40 ps after `commit` fell and switched that bit's input from the loaded value to its own complement. Count B read 5, and path B fired one VCO cycle late. ck7 falls 13 ps after ck3 rises and rises 15 ps before ck3 falls, so the clocks overlap only briefly, and how the new input reached the output through a closed C2MOS master has not been found.

Driving path B's input muxes from their own light copy of the write decision changed no edge of the run, so a late select is not the cause, and that change was not kept. The fault is open. A fix to try is to hold the input of count B until ck3 has fallen (a commit that falls on ck7, or a static flop for count B), and then to rerun the switching bench at ss. Runs: switching bench at ss before and after the select change, and a 3.2 ns probe of the freq64 deck.

The duty bench at ss on the redesigned VCO met the same fault: in its first draw a Dmode 1 period had a high time of 14.9 steps instead of 7. Its second draw loaded every Dmode one period later than the cycle model gives, so the bench's timing of the loads also needs a margin for the later ck3 at ss. The run was stopped after those two draws.
