# Late load at FREQ 17 takes three cycles

The switching bench now loads FREQ 17 to 16 while path A sits on phase 6, half a step before that phase edge in the cycle model. At tt the load came 2.7 steps before the output rise, and the output kept FREQ 17 for three periods, which end on the A edges at phases 6, 7 and 0, before FREQ 16 held. The cycle model predicts the same 3 cycles, so the bench now prints `cycles = 3` and the switch_cycles row is missed. The same load gave 3 cycles at ss (3.4 steps before the rise) and at ff (2.2 steps), again as the model predicts, and no runts at any corner. Runs: switching bench deck `dmode` at tt, ss and ff.

The cause is in the controller's logic, not in the timing of the transistors. The word latches are written only in a commit cycle whose `pend` was already set at its start, and the synchroniser holds at the ck3 edge that ends a commit cycle. At FREQ 17 the commit for the A edge after next comes 5 steps after the current A edge, so the last ck3 edge that can still feed it is 3 steps before the phase edge of A on phase 6. A load that arrives between that ck3 edge and the output rise misses it, so its words wait for the commit of the following A edge and the output runs a third period at the old FREQ.

A fix has not been tried. Sampling the load half a cycle later, on ck7, would shrink the window at FREQ 17 to about one step at tt, but it leaves the write and the shared adder half a VCO cycle before the commit edge, and at ss they need most of a whole cycle (notes on FREQ 30 to 16 at ss and on the load taken at the commit edge). A fix must therefore give path B's sum for the new high time its own time, for example a second adder fed from a staging latch, and must keep path A on the old FREQ until its next edge.

## Hand-written adder with a registered write decision

The hand-written adder samples load on ck3, registers the write decision on ck7 in the middle of the commit cycle, and loads path B at the commit edge from a second adder fed from the pins, so the decision has to pass only one mux before that edge. This removes the hold of the synchroniser at commit edges and every partial write, but the load must still be sampled at the ck3 edge that starts the commit cycle, as before, so the window stays. Its output also rises later after the selected phase (3.25 steps at tt, from the junction capacitance and the unit devices), which widens the window. In the cycle model with that delay, a load at FREQ 17 with A on phase 6 takes 3 cycles from 3 steps before the phase edge up to the output rise, and 2 cycles outside that span.

The switching bench at tt (nominal devices) placed the load 3.8 steps before the output rise and measured 3 cycles, as the model predicts, with no runt. Every other load of the bench settled within 2 cycles.

Two ways to shrink the window were weighed and not built. Sampling load on ck7 and deciding at the commit edge leaves the decision no time to resolve and pass the mux before that edge. A controller that steps on both ck3 and ck7 would cut the sampling delay by up to 4 steps, which at FREQ 16 still leaves about 2 steps of window with A on phase 7. A load reaches the new period within two cycles from every arrival phase only if the commit follows path A's phase, as in a flying adder whose accumulator is clocked by its own output, and that is a different controller.

## Late load at ss with the datapath that heals through path A

Once the switching bench placed its loads for the output's lag at ss (note on the bench's stop at ss), the late load ran there for the first time on this datapath, and it does not come out as the cycle model gives. The load arrived 12.0 steps after an output rise and 5.0 before the next, as at tt (13.0 and 4.0). The output then gave periods of 17 and 17 steps, a period of 8.95 steps made of the 8-step high time and a low pulse of 0.91 step, a period of 32 steps with a high time of 24, and from then on 16 steps with a high time of 8. Path A therefore fired about 8 steps early, and path B missed the edge that should have ended the next high pulse. The load's ack came 8.15 steps after the ph7 edge the model gives, one VCO cycle late, so the write was taken a cycle after the model's commit or was split across two. The low pulse is a runt, and the FREQ 16 clock holds only from the fifth period after the load.

A later trace found the cause in path A's next count, which missed its ck3 edge after a carry through the whole shared adder, so the ack came one VCO cycle early, not late (note on the late load at ss). It fits the timing that the earlier sections describe, where at ss the write and the shared adder need most of a cycle before the commit edge, but no probe of the adder's internal nodes was run. The fix belongs in the adder's write path, together with the window itself.

Run: `signoff sim signoff/peafly.toml switching --corner ss`, run freq30.
