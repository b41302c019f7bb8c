# Write slot that follows path A, built and not kept

The late-load window (note on the late load at FREQ 17) comes from a controller that samples `load` at one fixed VCO phase, one commit cycle before the A edge it feeds. A controller was built in which the slot follows the phase that path A fires on. For A on phases 0 to 3 a second synchroniser on ck7 samples `load` in the commit cycle and its decision flop writes on ck3 at the commit edge. For A on phases 4 to 7 the existing synchroniser on ck3 samples at the commit edge and decides on ck7 in the middle of the fire cycle. During a write, path B's decode reads A's select plus the high time straight from the pins, path A takes its next state from a third adder fed from the pins, and ack toggles on ck3. The adder grew from 1308 to 1562 devices.

In the cycle model every slot then samples at least 4 steps after the previous A edge, so with an output lag of up to 3.5 steps no arrival at any FREQ from 16 to 64 and any phase of A takes more than 2 cycles. At 4.5 steps of lag the window returns at FREQ 16 with A on phases 3 and 7.

## Results

| Corner | cycles | runts | Notes |
|---|---|---|---|
| tt | 2 | 0 | Late load (FREQ 17 to 16, A on phase 6) 3.7 steps before the output rise, and two new least-margin loads 1.2 steps before it, all 2 cycles |
| ff | 2 | 0 | The same loads 3.0, 0.5 and 0.5 steps before the output rise |
| ss | failed | 3 | FREQ 64 to 16 and 16 to 19 lost path B's edges after the write |

At ss, path B's decode must switch from the pins back to its own flops at the ck3 edge that ends a writing fire cycle. That switch waits for the fire flag and the write select to pass an OAI21 and two inverters, so the count of the next cycle reached the decode after ph0 had closed its enable latch, and B missed every edge on ph0 to ph3 in the cycle after a write. Two sizing attempts (2-fin count muxes and 3-fin PMOS in the NOR4 decode, then 2-fin set-flop slaves with the count bits next to the NOR4 output) healed the corrupted start but not the write. The output at ss also lags its A edge by 4.4 steps, beyond the 3.5 steps the slot plan allows. A duty run at tt lost the Dmode 7 period of one draw, which was not traced.

The controller was built on the datapath from before the toggle change (path A now takes the complement of path B's state), and it was not merged with it. The shipped adder keeps the fixed-phase commit and its window. A second try should take path B's decode source from a flop on ck3 with no gate after it, or select path B's phase enables after the decode, and must bring the output lag at ss under the slot margin.

Runs: switching bench at tt, ss and ff and duty bench at tt with this controller (`signoff sim signoff/peafly.toml switching --corner C`), 846 to 1409 CPU-s a switching run.
