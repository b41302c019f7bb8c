# Flying adder

The adder turns the VCO's eight phases into the output clock. One phase step is Δ = T_VCO/8 (31.25 ps at 4 GHz). The output period is FREQ·Δ and the high time is H·Δ with H = ⌊FREQ/2⌋ − Dmode, the duty table of the reference paper (Huang and Gui, "A 250MHz-to-4GHz Δ-Σ Fractional-N Frequency Synthesizer with Adjustable Duty Cycle", ISCAS 2010, Table I and equations 3 and 4). Path A times every rising output edge and path B every falling one. Each path toggles its own pair of flops once a period, and the XOR of the two paths is `clk`, so a high pulse of one phase step is produced cleanly even though the two paths fire 31 ps apart.

The block is one flat subcircuit of 1048 devices in `ip/fa.spice`. The output buffer `ip/outbuf.spice` is a separate cell.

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
| sync, ack | 1 + 1 | load synchroniser and its answer |
| reset | 2 | two-flop synchroniser of rstb |

When count A is 0, one shared 3-bit adder moves select A by FREQ mod 8 and reloads count A with FREQ/8 − 1 plus the carry. In the cycle before, when count A is 1, the same adder computes select A + H, and B is loaded from it (phase in select B, whole cycles in count B). This edge is the commit. B is therefore always one high time behind the A edge that follows, and the two paths can never drift apart, after reset or after a change of words.

Each path selects a phase with eight enable latches, one for each phase. The latch for phase k is open while ph k is low and holds while it is high, and a NOR of the latch and the inverted phase passes ph k in the enabled cycle only. The enable can change only while the phase is low, so the selected pulse has no glitch. Two NOR4 gates and a NAND2 merge the eight pulses with the same depth for every phase. The enables of ph0 to ph3 come straight from the controller's flops. Those of ph4 to ph7 pass a latch that holds while ph3 is high, because their phases rise while the decoded enables are still settling.

Because every phase has its own enable latch, the select of a path can jump by any number of phases from one period to the next. This is why the adder uses pulse selection rather than a phase-switching divider, which would have to move its select in steps of at most two phases while the old and new phases are at the same level.

The controller's flops are C2MOS, clocked by ph3 and ph7 through two-stage buffers. The path toggles are TSPC. Each path has one toggle cleared and one set in reset, and each drives the XOR through its own inverter, so every output edge sees the same slope whichever toggle moved.

## Timing windows

All figures are at 4 GHz, where one VCO cycle is 250 ps at every corner.

| Window | Value | Reason |
|---|---|---|
| enables of ph0 to ph3 settle | about 2 steps after the ph3 edge | one flop and one NOR, 2 steps before ph0 rises |
| enables of ph4 to ph7 | pass while ph3 is low, hold while it is high | these phases rise within 2 steps of the controller's edge |
| load sampled | rising edge of ck3, one cycle before the commit | a whole cycle for the write, the adder and setup under mismatch at ss |
| word latches open | the whole cycle before a commit | the new high time reaches B through the adder before the edge |
| first A edge after rstb | 3 to 4 VCO cycles after the release | two synchroniser flops, then the commit |

## Loading new words

You change f and d, then toggle `load` at least 0.25 ns later, and keep the words until `ack` follows. The load is sampled on ck3 and acted on at the next commit, in the cycle before an A edge. The word latches open for that cycle only, so B at the commit and A one cycle later see the same words. The period that starts at that A edge uses the new FREQ and the new H, and the running period finishes with the old ones, so the output never shows a pulse narrower than the narrower of the old and new table's pulses.

A load that arrives a whole VCO cycle before the commit edge of the next A edge is in effect within 2 output cycles. At FREQ 16 to 21, when A sits on a late phase, a load that arrives in the last few steps before an output rising edge misses that commit and takes 3 cycles. The output rises 1.8 steps (57 ps at tt) after the selected phase, and for that delay the cycle model gives the window below (steps before the output rise, for the phase A sits on). At the phase A takes from reset (phase 0) there is no window, and above FREQ 21 there is none at any phase.

| FREQ before the load | Widest window | Phase of A |
|---|---|---|
| 16 | 5.75 steps | 7 |
| 17 | 4.75 steps | 6 |
| 18 | 3.75 steps | 5 |
| 19, 20 | 2.75 and 1.75 steps | 4, 3 |
| 21 | 0.75 steps | 2 |

## Reset

rstb is synchronised by two flops on ph3. While it is low, every state flop loads its reset value at each edge (select A = 0, count A = 1, count B = 7), the word latches are forced to FREQ = 16, Dmode = 0, and the toggles are held at 0 and 1. The first edge after the release is a commit, so B is loaded from A before either fires, whatever the release time.

## Cycle model

`peafly/fa_measure.py` holds a cycle model of the controller (`simulate`) that gives the A and B edge times in phase steps for a reset release and a list of loads. The switching bench uses it to place each load a set number of steps after an A edge. The same module holds the measures the benches use: the duty error against the table, the duty error by Dmode, mean and sigma over runs, settling cycles and runt counts.

## Simulation

The duty bench runs the VCO, the adder and the output buffer at 4 GHz from rstb, with Dmode 0 to 7 loaded in turn at FREQ = 16 and each held for two output periods. It runs once with nominal devices and once for each of seeds 1 to 8, each draw setting a threshold offset of σ = 10 mV on every device. For each run and Dmode the duty error is the mean over that Dmode's last two cycles. For each Dmode, the mean and the sample sigma are taken over the nine runs, and `error_pct` is the largest |mean| + 3σ, in percent of the period.

The switching bench runs the same cells with nominal devices. Two transients start from rstb and take the loads below, each a set number of phase steps after an A edge. A third releases rstb at 0, 2, 4 and 6 steps after ph3 and checks that a clock at FREQ 16 and 50 % duty follows.

| Load | Steps after the A edge |
|---|---|
| Dmode 0 to 7 at FREQ 16 | 1 |
| Dmode 7 to 0 | 7 |
| FREQ 16 to 30 | 13 |
| FREQ 30 to 16 | 10 |
| FREQ 16 to 64 | 4 |
| FREQ 64 to 16 | 1 |

## Results

Results are from the schematic (transistors, pre-layout). The tt runs were made with the netlist just before the last two changes to the controller (load sampled on ph5, and the slower commit decode of the note on the word write). Those changes do not touch the edge path from the phases to the output, but the tt runs have not been repeated on the final netlist, and ff has not been run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| duty error_pct, largest mean magnitude + 3σ over Dmode | 1.5 % | 1.37 % (Dmode 1) | 2.84 % (Dmode 7), missed | not run |
| switching cycles | 2 | 2 | 99 (FREQ 30 to 16 never settles in the run), missed | not run |
| switching runts | 0 | 0 | 0 | not run |
| rstb_failures of 4 releases | | 0 | 0 | not run |
| CPU, duty bench | | 2369 s | 2168 s | |
| CPU, switching bench | | 996 s | 714 s | |

Duty error by Dmode, mean and sigma over the nine runs, in % of the period:

| Dmode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| phase of B | 0 | 7 | 6 | 5 | 4 | 3 | 2 | 1 |
| mean at tt | +0.22 | −0.76 | −0.45 | −0.22 | −0.07 | −0.37 | −0.21 | −0.13 |
| sigma at tt | 0.20 | 0.20 | 0.17 | 0.22 | 0.31 | 0.20 | 0.23 | 0.41 |
| mean at ss | +0.02 | −1.18 | −0.80 | −0.52 | −0.38 | −0.71 | −0.47 | −1.03 |
| sigma at ss | 0.28 | 0.25 | 0.17 | 0.21 | 0.34 | 0.24 | 0.27 | 0.60 |

The mean at Dmode 0, where both paths use ph0, is the offset of the XOR and the buffer (+1.1 ps at tt). The other means follow the phase that B uses. With pulse phases at ideal spacing the same adder stayed within 3 ps at ss (Dmode 3 and 7 checked), so the larger means with the VCO, up to −5.9 ps at Dmode 1 (ph7) at ss, point to the spacing of the VCO's phases, which has not been measured here. The sigma is largest at Dmode 7, where the one-step pulse is most sensitive to the XOR and the buffer, and at ss it alone takes 1.8 % of the period as 3σ.

## Known limits

- The adder has 1048 devices against a plan of about 500, so the duty bench costs about twice its CPU budget.
- At ss the load from FREQ 30 to 16 gave one period of 24 steps, with a high time of 15.8 steps, between the last period at 30 and the first at 16. The cause has not been found yet. The other five loads settled within 2 cycles at ss.
- The late-load window above can give 3 output cycles at FREQ 16 to 21. Sampling load later (on ph5) halved it, but left too little time for the write under mismatch at ss.
- The duty row is missed at ss (2.84 %). A one-step pulse (Dmode 7 at FREQ 16) comes out 2 to 3 ps short at ss from the XOR and the buffer, and its spread under mismatch is twice that of the other Dmodes. The means with the VCO are up to 3 ps larger than with ideal phases.
