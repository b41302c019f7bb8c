# Count B misses setup at the commit edge at ss

The switching bench at ss (nominal devices) failed, while tt and ff passed every load but the late one. In the freq64 run the first period at FREQ 64 had a high time of 40.25 steps instead of 32, and the load back to FREQ 16 gave one period of 31.6 steps with a high time of 15.3 before the output settled at 16 and 8. Count B read 5 instead of 4 after the commit edge, so path B fired one VCO cycle late. The duty bench at ss met the same fault: in its first draw a Dmode 1 period had a high time of 14.9 steps instead of 7.

## Cause

A 3.2 ns probe of the freq64 deck at ss wrote out the C2MOS flop of count B bit 0 (its input `cbn0`, master node and slave output) with ck3, ck7, `commit`, `wen` and `bh0`. The fault is a setup failure, not a hold race. The loaded value follows the write decision, which is registered on ck7: `wen` rose 42 ps after ck7, and the value passed two pass-gate muxes, so `cbn0` fell only 55 ps before the commit edge (ck3 at 2.704 ns). The master of the set flop (`fa_flop_set`) charges through three 1-fin PMOS in series (set, data and clock devices), and at the edge it stood at 0.33 V of 0.665 V. It then floated at mid-rail while ck3 was high, and the slave output crept up to 0.27 V within 100 ps. Part of the logic read that as a 1.

An earlier reading of the same run took the slow rise of the bit for a change through a closed master after `commit` fell. Driving path B's input muxes from their own light copy of the write decision changed no edge, as the probe now explains.

## Attempts

1. Register `commit` again on ck7 for path B's six input muxes, so that count B's input changes only while ck3 is low. In the probe the master still stood at 0.29 V at the edge and the slave output rose 70 ps later, because the loaded value still arrives through the write decision. This change was not kept.
2. Widen the PMOS stack of `fa_flop_set` to 3 fins. The master reached 0.63 V at the edge, but the wider drain on the master slowed the falling master of bit 2, whose copy rose about 50 ps later than before. Not kept.
3. Widen the same stack to 2 fins. The master reached 0.56 V at the edge, and the slave output stayed below 0.02 V until the next edge. This is the fix. The flop is also used by count A bit 0 and by `commit`. The NMOS stack keeps 1 fin.

## Runs

Probes: the freq64 deck at ss, 0 to 3.2 ns with a 2 ps maximum step, with the old adder and with each attempt.

With the 2-fin stack, the switching bench at ss gave the FREQ 64 period its high time of 32.34 steps (40.25 before), and the load back to FREQ 16 gave 16-step periods with 8-step high times. The bench still failed at ss, on edges that come late after an idle path (note on the first period at ss) and on the lost one-step pulse of Dmode 7 (note on short output pulses). At tt and ff the bench gave the same cycle counts as before, no runt and no release failure.
