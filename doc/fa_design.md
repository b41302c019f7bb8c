# Flying adder

The adder turns the VCO's eight phases into the output clock. One phase step is Δ = T_VCO/8 (31.25 ps at 4 GHz). The output period is FREQ·Δ and the high time is H·Δ with H = ⌊FREQ/2⌋ − Dmode, the duty table of the reference paper (Huang and Gui, "A 250MHz-to-4GHz Δ-Σ Fractional-N Frequency Synthesizer with Adjustable Duty Cycle", ISCAS 2010, Table I and equations 3 and 4). Path A times every rising output edge and path B every falling one. Each path toggles its own pair of flops once a period, and the XOR of the two paths is `clk`, so a high pulse of one phase step is produced cleanly even though the two paths fire 31 ps apart.

The block is one flat subcircuit of 1048 devices in `ip/fa.spice`, which `scripts/fa_netlist.py` writes from a gate-level description. The output buffer `ip/outbuf.spice` is a separate cell.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal |
| rstb | in | Low clears both paths and loads FREQ = 16, Dmode = 0. Asynchronous in, released on the adder's own clock |
| ph0 … ph7 | in | VCO phases, ph k rising k·Δ after ph0. Each drives one inverter of 2 fins, the same load as the loop's adder stand-in |
| f0 … f6 | in | FREQ, 16 to 64, static between loads |
| d0 … d2 | in | Dmode, 0 to 7, static between loads |
| load | in | A toggle requests the words on f and d |
| ack | out | Follows load once the words are taken |
| clk | out | Adder output, to the output buffer |

| Cell | Ports | Function |
|---|---|---|
| outbuf | vdd vss in out | Four inverters (3, 8, 20, 50 fins) into the 20 fF root of a clock tree |

## How it works

Edge times are counted in phase steps, t = 8c + s for VCO cycle c and phase s. Path A fires at t_A, then at t_A + FREQ, and path B fires at t_A + H. Since FREQ is at least 16, A fires at most once every two VCO cycles, and since H < FREQ, B always fires before the next A.

A controller advances once a VCO cycle on the rising edge of ph3. Its state sets the enables of the next cycle.

| Register | Bits | Meaning |
|---|---|---|
| select A, count A | 3 + 3 | A fires at phase select A in the cycle where count A is 0 |
| select B, count B | 3 + 3 | B fires at phase select B in the cycle where count B is 0 |
| words | 3 + 3 + 6 | FREQ mod 8, FREQ/8 − 1 and H, held in static latches, each written from its own static driver |
| commit | 1 | count A is 1, registered from the next count |
| sync, ack | 1 + 1 | load synchroniser and its answer |
| reset | 2 | two-flop synchroniser of rstb |

When count A is 0, one shared 3-bit adder moves select A by FREQ mod 8 and reloads count A with FREQ/8 − 1 plus the carry. In the cycle before, when count A is 1, the same adder computes select A + H, and B is loaded from it (phase in select B, whole cycles in count B). This edge is the commit. B is therefore always one high time behind the A edge that follows, and the two paths can never drift apart, after reset or after a change of words.

The commit signal is decoded from the next value of count A during the previous cycle and held in its own flop, so it is valid about 58 ps after ck3 at ss. Decoded from the count flops it came 100 ps after ck3, and the word write then left the shared adder too little time (note on FREQ 30 to 16 at ss).

Each path selects a phase with eight enable latches, one for each phase. The latch for phase k is open while ph k is low and holds while it is high, and a NOR of the latch and the inverted phase passes ph k in the enabled cycle only. The enable can change only while the phase is low, so the selected pulse has no glitch. The eight pulses are merged on one node with a 2-fin pull-down for each phase and a weak PMOS load, and an inverter turns that node into the toggle clock. Every phase therefore passes the same devices in the same place. Static NOR4 and NAND2 gates timed each phase by its place in their series stacks, by up to 5 ps at ss (note on the merge stack). The enables of ph0 to ph3 come straight from the controller's flops. Those of ph4 to ph7 pass a latch that holds while ph3 is high, because their phases rise while the decoded enables are still settling.

Because every phase has its own enable latch, the select of a path can jump by any number of phases from one period to the next. This is why the adder uses pulse selection rather than a phase-switching divider, which would have to move its select in steps of at most two phases while the old and new phases are at the same level.

The controller's flops are C2MOS, clocked by ph3 and ph7 through two-stage buffers. The path toggles are TSPC. Each path has one toggle cleared and one set in reset, and each drives the XOR through its own 4-fin inverter, so every output edge sees the same slope whichever toggle moved. The XOR has 6-fin pull-ups and 4-fin pull-downs, twice its first size, because a one-step pulse lost 3 ps in it at ss.

## Timing windows

All figures are at 4 GHz, where one VCO cycle is 250 ps at every corner.

| Window | Value | Reason |
|---|---|---|
| enables of ph0 to ph3 settle | about 2 steps after the ph3 edge | one flop and one NOR, 2 steps before ph0 rises |
| enables of ph4 to ph7 | pass while ph3 is low, hold while it is high | these phases rise within 2 steps of the controller's edge |
| load sampled | rising edge of ck3, except the edge that ends a commit cycle | a whole cycle for the write, the adder and setup under mismatch at ss, and no write enable that starts as the commit ends |
| word latches open | the whole cycle before a commit | the new high time reaches B through the adder before the edge |
| first A edge after rstb | 3 to 4 VCO cycles after the release | two synchroniser flops, then the commit |

## Loading new words

You change f and d, then toggle `load` at least 0.25 ns later, and keep the words until `ack` follows. The load is sampled on ck3 and acted on at the next commit, in the cycle before an A edge. The synchroniser holds its value at the ck3 edge that ends a commit cycle, because a toggle taken there raised `pend` while `commit` was still falling and wrote part of the words after path B had been loaded (note on the load taken at the commit edge). A load held there is still written at the next commit, because a sample taken at that edge could only act at the following commit anyway. The word latches open for that cycle only, so B at the commit and A one cycle later see the same words. The period that starts at that A edge uses the new FREQ and the new H, and the running period finishes with the old ones, so the output never shows a pulse narrower than the narrower of the old and new table's pulses.

A load that arrives a whole VCO cycle before the commit edge of the next A edge is in effect within 2 output cycles. At FREQ 16 to 21, when A sits on a late phase, a load that arrives in the last few steps before an output rising edge misses that commit and takes 3 cycles. The output rises 1.8 steps (57 ps at tt) after the selected phase, and for that delay the cycle model gives the window below (steps before the output rise, for the phase A sits on). At the phase A takes from reset (phase 0) there is no window, and above FREQ 21 there is none at any phase.

| FREQ before the load | Widest window | Phase of A |
|---|---|---|
| 16 | 5.75 steps | 7 |
| 17 | 4.75 steps | 6 |
| 18 | 3.75 steps | 5 |
| 19, 20 | 2.75 and 1.75 steps | 4, 3 |
| 21 | 0.75 steps | 2 |

The switching bench loads FREQ 17 to 16 inside the widest reachable window and shows the 3 cycles on transistors at every corner (note on the late load at FREQ 17).

## Reset

rstb is synchronised by two flops on ph3. While it is low, every state flop loads its reset value at each edge (select A = 0, count A = 1, commit = 1, count B = 7), the word latches are forced to FREQ = 16, Dmode = 0, and the toggles are held at 0 and 1. The first edge after the release is a commit, so B is loaded from A before either fires, whatever the release time.

## Cycle model

`peafly/fa_measure.py` holds a cycle model of the controller (`simulate`) that gives the A and B edge times in phase steps for a reset release and a list of loads, and the ack times. The switching bench uses it to place each load a set number of steps after an A edge, and the duty bench uses it (`dmode_sweep`) to check its load times against every release phase. The same module holds the measures the benches use: the duty error against the table, the duty error by Dmode, mean and sigma over runs, settling cycles, runt counts and the margin from an ack to the next word change.

## Simulation

The duty bench runs the VCO, the adder and the output buffer at 4 GHz from rstb, released 1.0 ns after the supply ramp. Dmode 0 runs from reset, and Dmode 1 to 7 are loaded in turn at FREQ = 16, the first 37 phase steps after the release and then every 32 steps. At FREQ 16 path A stays on ph0 and a load is taken only at the ph3 edge that ends an A cycle. The cycle model shows that loads from 35 to 39 steps after the release give each Dmode exactly two output periods at every release phase, with every load acked at least 3 steps before the next words change, so the bench needs no phase run and fails if a run shows anything else. It runs once for each of seeds 1 to 8, each draw setting a threshold offset of σ = 10 mV on every device. Each draw keeps the control voltage found for nominal devices, and its VCO then runs within about 3 % of 4 GHz, so a short run of the VCO alone with that draw gives the phase step that the loads are timed by. For each run and Dmode the duty error is the mean over the Dmode's two periods, which pass different toggles. For each Dmode the mean and the sample sigma are taken over the eight draws, and `error_pct` is the largest |mean| + 3σ, in percent of the period.

The switching bench runs the same cells with nominal devices in two transients, each from rstb at FREQ 16, Dmode 0. It takes the phase of ph0 from the same deck held in reset, and the VCO period from a short run of the VCO alone, so that each load lands a set number of phase steps after an A edge of the cycle model. The output rises 1.7 to 2.9 steps after the phase edge that path A selects (ff to ss), so a load 4 steps after the A edge arrives just after the output rise. The load from FREQ 64 to 16 comes in the second period at 64, because in the first the words would change before the ack. The load from FREQ 30 to 16 comes on an A edge at phase 4, so path A stays on phase 4 at FREQ 16. The load to FREQ 17 then moves A one phase a period, and it reaches phase 6 at the end of the second period at 17, so the load back to 16 arrives half a step before that phase edge, about 2 to 3.5 steps before the output rise. That is inside the widest reachable late-load window, and the model gives 3 cycles for it. Each load follows once the cycle model shows the previous one in effect, in the last period that must hold (two, or one at FREQ 64) and no earlier than 3 steps after its ack plus the 0.25 ns lead of the words. Once the model shows the last load's words held, even for a load 1.5 steps late, each run pulls rstb low for 0.75 ns and releases it twice, at 0 and 2 or at 4 and 6 steps after a rising edge of ph3, and checks that a clock at FREQ 16 and 50 % duty follows within 2 ns. For every load the bench prints the cycles it measured next to the cycles the model gives, counted from output rises that lag the model's A edges by the delay measured before the first load (about 2.2 steps at tt).

| Load | Steps after the A edge | Run |
|---|---|---|
| Dmode 0 to 7 at FREQ 16 | 4 | dmode |
| Dmode 7 to 0 | 7 | dmode |
| FREQ 16 to 30 | 13 | dmode |
| FREQ 30 to 16, A on phase 4 | 10 | dmode |
| FREQ 16 to 17 | 4 | dmode |
| FREQ 17 to 16, A on phase 6 | −0.5 | dmode |
| FREQ 16 to 64 | 1 | freq64 |
| FREQ 64 to 16 | 4 | freq64 |

The duty bench uses a maximum time step of 3 ps. On seed 1 at ss with the same deck, 3 ps moved the duty error of every Dmode by at most 0.036 % of the period against 2 ps (4 ps moved it by up to 0.086 %), and cut the time points by a third. The switching bench stays at 2 ps, because at 3 ps its run at ff stopped with a timestep collapse (note on vctrl at ff).

## Results

Every figure below is from the schematic (transistors, pre-layout) with the final netlist, from `signoff sim signoff/peafly.toml duty` and `switching` at each corner. CPU is the bench's own `cpu_s` on this machine, shared with other runs.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| duty error_pct, largest \|mean\| + 3σ over Dmode | 1.5 % | 1.58 % (Dmode 7), missed | 2.24 % (Dmode 7), missed | 1.54 % (Dmode 4), missed |
| duty samples | 8 | 8 | 8 | 8 |
| switching cycles | 2 | 3, missed | 3, missed | 3, missed |
| switching runts | 0 | 0 | 0 | 0 |
| rstb_failures of 4 releases | | 0 | 0 | 0 |
| CPU, duty bench | | 1202 s | 1151 s | 1448 s |
| CPU, switching bench | | 613 s | 601 s | 750 s |

Duty error by Dmode, mean and sigma over the eight draws, in % of the period:

| Dmode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| phase of B | 0 | 7 | 6 | 5 | 4 | 3 | 2 | 1 |
| mean at tt | +0.16 | −0.04 | +0.01 | +0.08 | +0.24 | +0.12 | +0.06 | +0.01 |
| sigma at tt | 0.17 | 0.16 | 0.27 | 0.22 | 0.38 | 0.23 | 0.27 | 0.52 |
| mean at ss | −0.02 | −0.19 | −0.15 | −0.07 | +0.11 | −0.06 | −0.10 | −0.33 |
| sigma at ss | 0.24 | 0.22 | 0.30 | 0.24 | 0.45 | 0.30 | 0.31 | 0.63 |
| mean at ff | +0.27 | +0.09 | +0.11 | +0.20 | +0.36 | +0.24 | +0.20 | +0.16 |
| sigma at ff | 0.15 | 0.21 | 0.30 | 0.23 | 0.39 | 0.21 | 0.25 | 0.40 |

The means no longer follow the phase that B uses. Before the merge was changed they reached −1.18 % at ss (Dmode 1), and a nominal ss run now gives every Dmode but 7 within ±0.05 %. What remains is the spread under mismatch. The VCO's phases, run alone with the offsets of each draw, give the larger part of it: they alone come to 1.24 to 1.26 % at every corner, mostly at Dmode 4 and 7, while the adder and the buffer alone come to 0.92 % (tt), 1.31 % (ss) and 0.83 % (ff) (note on the duty spread). The offset at Dmode 0, where both paths use ph0, is the XOR and the buffer (+0.8 ps at tt, +1.4 ps at ff).

With eight draws each sigma is known only to about ±25 %, so the worst Dmode can change with the draws. The draws differ from those of earlier runs, because the offsets are drawn in netlist order.

In the last sign-off run before these changes the duty bench took 2369 s (tt) and 2168 s (ss), and the switching bench 996 s (tt) and 714 s (ss). On seed 1 at ss, with the same deck run the same day, the 2 ps step cost 203 s and the 3 ps step 165 s. The rest of the saving comes from dropping the nominal run (nine transients became eight), from a shorter sweep (10.85 ns became 10.09 ns), and in the switching bench from one VCO start for the loads and the releases of each run and from placing each load in the last period that must hold. The switching bench keeps its 2 ps step, so it saved less. Each bench also spends about 150 s in the control-voltage search of the VCO.

## Known limits

- The duty row is missed at every corner (1.58 %, 2.24 % and 1.54 %). The systematic error is gone, and the spread is shared by the VCO's phase spacing under mismatch and the adder's two paths with the XOR and the buffer. The VCO is not part of this block.
- The duty bench takes 19 to 24 CPU-minutes a corner on this machine and the switching bench 10 to 13, against targets of about 20 and 12. The ff runs cost the most.
- The adder has 1048 devices against a plan of about 500.
- The switch_cycles row is missed at every corner. A load in the late-load window at FREQ 16 to 21 takes 3 output cycles, and the switching bench places one at FREQ 17 with path A on phase 6. Every other load of the bench settles within 2 cycles. The cause is in the controller's logic, and no fix has been tried (note on the late load at FREQ 17).
- The pulse-selecting mux, now merged on a node with a weak PMOS load, differs from the plan's select-moving mux and has not had an independent review.
