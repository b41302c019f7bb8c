# Flying adder

The adder turns the VCO's eight phases into the output clock. One phase step is Δ = T_VCO/8 (31.25 ps at 4 GHz). The output period is FREQ·Δ and the high time is H·Δ with H = ⌊FREQ/2⌋ − Dmode, the duty table of the reference paper (Huang and Gui, "A 250MHz-to-4GHz Δ-Σ Fractional-N Frequency Synthesizer with Adjustable Duty Cycle", ISCAS 2010, Table I and equations 3 and 4). Path A times every rising output edge and path B every falling one. Each path has a pair of toggles on its own clock, and the XOR of the two paths is `clk`, so a high pulse of one phase step comes out whole even though the two paths fire 31 ps apart.

`ip/fa.spice` is written by hand as a top subcircuit `fa` and the small sub-circuits below it. The output buffer `ip/outbuf.spice` is a separate cell. Together they hold 1308 and 42 devices.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal |
| rstb | in | Low clears both paths and loads FREQ = 16, Dmode = 0. Asynchronous, synchronised inside the adder, and must stay low for at least three VCO cycles |
| ph0 … ph7 | in | VCO phases, ph k rising k·Δ after ph0. Each drives one inverter of 2 fins, the same load as the loop's adder stand-in |
| f0 … f6 | in | FREQ, 16 to 64 |
| d0 … d2 | in | Dmode, 0 to 7 |
| load | in | A toggle requests the words on f and d |
| ack | out | Follows load once the words are taken |
| clk | out | Adder output, to the output buffer |

| Cell | Ports | Function |
|---|---|---|
| outbuf | vdd vss in out | Four inverters (3, 8, 20, 50 fins) into the 20 fF root of a clock tree, each drawn as parallel units |

## Sub-circuits

| Sub-circuit | Use |
|---|---|
| fa_inv1 … fa_inv6, fa_nor2, fa_nor3, fa_nor4, fa_nand3 | static gates, named by their fins |
| fa_mux1, fa_mux2, fa_xor | pass-gate muxes and XOR |
| fa_flop, fa_flop_clear, fa_flop_set | C2MOS flops of the controller, plain, cleared or set in reset |
| fa_sync_flop | static master-slave flop with regenerating latches, for rstb, load and the write decision |
| fa_state_bit, fa_state_bit_clear, fa_state_bit_set | a controller flop with its complement and a buffered copy |
| fa_word_latch_clear, fa_word_latch_set | word latch with keeper and reset value |
| fa_phase_input, fa_clock_driver | phase inputs and the ck3 and ck7 drivers |
| fa_count_word, fa_high_time | q − 1 and the high time from the pins |
| fa_adder | select + low word in three bits and high word + carry |
| fa_count_down | count decrement |
| fa_phase_decode, fa_hold_latch | phase enables of a path and the hold of those for ph4 to ph7 |
| fa_phase_gate, fa_merge | enable latch and gate of one phase onto the merge node, and the node's load and driver |
| fa_toggle, fa_toggle_load | TSPC toggle with balanced rising and falling outputs, and a gate load equal to its input |
| fa_path | one path from its enables to the XOR drivers |
| fa_xor_unit, fa_output_xor | output XOR as a NAND of two NANDs, in two units with their halves swapped |

## How it works

Edge times are counted in phase steps, t = 8c + s for VCO cycle c and phase s. Path A fires at t_A, then at t_A + FREQ, and path B fires at t_A + H. Since FREQ is at least 16, A fires at most once every two VCO cycles, and since H < FREQ, B always fires before the next A.

A controller advances once a VCO cycle on ck3, the buffered rising edge of ph3. Its state sets the enables of the next cycle.

| Register | Bits | Meaning |
|---|---|---|
| select A, count A | 3 + 3 | A fires at phase select A in the cycle where count A is 0 |
| select B, count B | 3 + 3 | B fires at phase select B in the cycle where count B is 0 |
| words | 3 + 3 + 6 | FREQ mod 8, FREQ/8 − 1 and H, in static latches |
| commit | 1 | count A is 1, registered from the next count |
| load sample, write, ack | 1 + 1 + 1 | load synchroniser, write decision and its answer |
| reset | 2 | two-flop synchroniser of rstb |

When count A is 0, a shared 3-bit adder moves select A by FREQ mod 8 and reloads count A with FREQ/8 − 1 plus the carry. In the cycle before, when count A is 1 (the commit cycle), the same adder gives select A + H, and at the ck3 edge that ends the cycle B is loaded from it. This edge is the commit. B is therefore always one high time behind the A edge that follows, and the two paths cannot drift apart.

Each path selects a phase with eight enable latches, one for each phase. The latch for phase k is open while ph k is low, and a NOR of the latch and the inverted phase passes ph k in the enabled cycle only, so the selected pulse has no glitch. At ss the count-zero enable arrives only just before ph0 rises, so a small NMOS from the latch node to ground, gated by the NOR's output, completes the capture once the gate starts to pass its phase. Without it the latch could close half discharged and the edge came up to 0.75 steps late. The eight pulses pull down one merge node, whose weak PMOS load and driver make the toggle clock, so every phase passes the same devices in the same place. The enables of ph4 to ph7 pass a latch that holds while ph3 is high, because those phases rise while the decode is still settling. Because every phase has its own enable latch, the select of a path can jump by any number of phases from one period to the next.

Path B's toggles run free: the toggle cleared in reset takes its own complement, and the toggle set in reset takes the complement of the first through its XOR driver, so a pair left unequal is made complementary at the next B edge. Path A's toggles take the complement of path B's state at each A edge, which starts the high pulse. B fires at least FREQ/2 steps before the next A edge, so A always samples a state that has been still for at least eight steps, and nothing samples A, which at H = 1 is still switching at the B edge. A lost or extra edge on either path is therefore gone after the next A edge. Toggle outputs and XOR inputs that feed fewer toggle inputs carry a dummy gate load, so every one of them sees the same load.

A TSPC output rises through two stages after its clock and falls through one. Each path's pair has one of each at every edge, and which one sets the output edge alternates, so the toggles are sized for equal delays (four units pull the middle node down, eight pull the output up against two stacks down). The output XOR is a NAND of two NANDs, so every output edge passes one NMOS stack and one PMOS. The half of the XOR that switches at a given edge alternates too, and an edge through the bottom device of the output stack also moves the stack's middle node, so the second unit takes its inputs complemented, which puts the other half on top.

The devices that time an output edge (the gate and pull-down of each phase, the merge driver, the toggles' clock-to-output stages, the XOR drivers, the XOR and every buffer stage) are drawn as parallel units or parallel cells. The mismatch draw gives each unit its own offset, as a layout of unit devices would, and their delays average.

## Loading new words

You change f and d, toggle `load` at least 0.1 ns later, and keep the words until `ack` follows. The load is sampled on ck3 by a static flop with regenerating latches. Half a VCO cycle later, on ck7, a second such flop registers the write decision, which is the load sample differing from ack, inside a commit cycle and out of reset. The decision therefore has half a cycle to resolve, and it never changes while commit does.

While the decision is high the word latches are open, from the middle of the commit cycle to the middle of the next. Path B at the commit edge takes select A + H from a second adder fed straight from the pins, which settles long before that edge, so the decision only has to pass one mux. At ss the loaded value still reaches count B only about 55 ps before the commit edge, and the set flop charges its master through three PMOS in series, so that stack has 2 fins. Path A takes the new FREQ at its next edge from the latched words. The period that starts at that A edge uses the new FREQ and H, and the running period finishes with the old ones, so the output never shows a pulse narrower than the narrower of the old and new table's pulses. `ack` toggles on ck7 at the end of the write, about 2.5 steps after ph7 at tt.

A load sampled at the ck3 edge that starts a commit cycle reaches the period that starts one commit later. At FREQ 16 to 21, when A sits on a late phase, a load that arrives in the last few steps before an output rising edge misses that commit and takes 3 output cycles. The output rises about 2 to 3 steps after the selected phase, and for that delay the cycle model gives the window below (steps before the output rise, for the phase A sits on). At the phase A takes from reset (phase 0) there is no window, and above FREQ 21 there is none at any phase.

| FREQ before the load | Widest window | Phase of A |
|---|---|---|
| 16 | 5.75 steps | 7 |
| 17 | 4.75 steps | 6 |
| 18 | 3.75 steps | 5 |
| 19, 20 | 2.75 and 1.75 steps | 4, 3 |
| 21 | 0.75 steps | 2 |

## Reset

rstb passes two static flops on ck3. While the synchronised reset is high, every controller flop loads its reset value at each edge (select A = 0, count A = 1, commit = 1, count B = 7), the word latches are forced to FREQ = 16, Dmode = 0, and the toggles are held at 0 and 1. The load synchroniser keeps sampling load, and ack is loaded from it on every ck7 edge, so the adder leaves reset with ack equal to load and no write pending, whatever the words on the pins. The register block must issue its words again after a reset. The first edge after the release is a commit, so B is loaded from A before either fires.

## Cycle model

`peafly/fa_measure.py` holds a cycle model of the controller (`simulate`) that gives the A and B edge times in phase steps for a reset release and a list of loads, and the ack times. The benches use it to place each load and to predict every period and every ack. The same module holds the measures the benches use.

## Simulation

The duty bench runs the VCO, the adder and the output buffer at 4 GHz from a supply ramp, with rstb released at 1.0 ns. Dmode 0 runs from reset, and Dmode 1 to 7 are loaded in turn at FREQ = 16, the first 37 phase steps after the release and then every 32 steps. The cycle model shows that loads from 35 to 39 steps after the release give each Dmode exactly two output periods at every release phase, the first period after the release included, with every load acked at least 3 steps before the next words change. Each of seeds 1 to 8 sets a threshold offset of σ = 10 mV on every device of the flattened netlist, the VCO's included. Each draw first runs its own VCO alone at the control voltage found for nominal devices, and times its loads from that frequency.

In each run the bench takes the ph0 edges as the grid of the cycle model, and the model then names the Dmode of every period and the time of every ack. Every period is a sample of its own: its duty error is its high time over its length against the table. The two periods of a Dmode start on an even and an odd A edge after the release and pass different toggle edges, so they are kept apart. For each Dmode and parity the mean and the sample sigma are taken over the eight draws, and `error_pct` is the largest |mean| + 3σ, in percent of the period. The run fails if a period does not match the model's Dmode within 0.45 of a step, if ack does not toggle exactly once for each load within one step of the same delay after the model's ph7 edge (and between 0 and 4 steps after it), or if it toggles after the release. The bench also prints `vco_phase_3sigma_pct`, the largest 3σ over the draws of the error of any phase's rising edge against its place in the cycle, measured in the same runs, in percent of the output period.

The switching bench runs the same cells with nominal devices. Each run starts with the supply up and the state set by initial conditions, with the VCO ring kicked, which skips the operating point that a held ring does not have. In the dmode run the toggles start corrupted (path A's pair equal and path B inverted) with rstb high, and the output must hold FREQ 16, Dmode 0 after at most two wrong periods. Then rstb is pulled low for 0.75 ns and released, the loads below follow, and at the end rstb is pulled low again, load is toggled high and other words are put on the pins while it is low, and the release must give a clock at FREQ 16, Dmode 0 within 2 ns, with ack equal to load and not toggling. The four releases lie 4, 2, 0 and 6 steps after a rising edge of ph3. The origin run, the same start without loads, gives the VCO's phase and period, from which each load lands a set number of phase steps after an A edge of the cycle model. For every load the bench prints the cycles it measured next to the cycles the model gives, and it fails if ack does not toggle once for each load at its predicted edge.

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

Both benches use a maximum time step of 5 ps. The transient takes the largest step it is allowed, and on the first 3 ns of a duty draw 5 ps took 645 time points and 57 s against 1041 points and 67 s at 3 ps, while the high times of the output moved by at most 0.3 ps.

## Results

Every figure below is from the schematic (transistors, pre-layout), from `signoff sim signoff/peafly.toml duty` and `switching` at each corner, run one at a time with `PEAFLY_JOBS=2`. The duty runs use the redesigned VCO. The switching runs were made before it was merged, with the earlier VCO and the same adder. CPU is the bench's own `cpu_s` on this machine, shared with other runs.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| duty error_pct, largest \|mean\| + 3σ over Dmode and parity | 1.5 % | 1.93 % (Dmode 4, odd) | bench failed (Dmode 6 and 7 lack a period) | 1.76 % (Dmode 4, odd) |
| duty samples | 8 | 8 | bench failed | 8 |
| vco_phase_3sigma_pct | | 1.15 % | bench failed | 1.00 % |
| switching cycles | 2 | 3 for the late load (printed 99, see below) | bench failed at the Dmode 7 load, 99 for both freq64 loads | 3 for the late load |
| switching runts | 0 | 0 | bench failed, 1 + 1 in the freq64 run | 0 |
| rstb_failures of 2 end releases | | 1 (see below) | bench failed | 0 |
| wrong periods after the corrupted start | 2 | 1 | 2 | 1 |
| CPU, duty bench | 900 s | 1498 s | 1437 s (failed) | 2341 s |
| CPU, switching bench | 360 s | 600 s | 625 s (failed) | 846 s |

After the count B fix (note on count B at ss) the switching bench was run again with the redesigned VCO. At tt it gave cycles = 3 (the late load, every other load as the model predicts), runts = 0 and rstb_failures = 0 in 531 CPU-s. At ss it failed as described under Known limits. At ff it gave the same figures (cycles = 3, runts = 0, rstb_failures = 0) in 980 CPU-s. The duty figures at tt and ff are from before this fix, which adds one fin of ck3 load to each of the five set flops, and were not run again.

Duty error at tt by Dmode, mean and sigma over the eight draws, in % of the period, for the even and odd period after each load:

| Dmode | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| mean, even | +0.39 | +0.26 | +0.37 | +0.31 | +0.51 | +0.44 | +0.24 | +0.11 |
| sigma, even | 0.11 | 0.23 | 0.29 | 0.42 | 0.41 | 0.27 | 0.29 | 0.48 |
| mean, odd | +0.33 | +0.22 | +0.26 | +0.26 | +0.48 | +0.34 | +0.20 | +0.06 |
| sigma, odd | 0.15 | 0.33 | 0.34 | 0.42 | 0.48 | 0.29 | 0.28 | 0.61 |

Every period is long by 0.1 to 0.5 % of the period on average, which is the output XOR and buffer (Dmode 0, where both paths use ph0, has the smallest sigma and +0.33 to +0.39 %). The spread grows with the phase that path B uses, and the VCO's phases alone come to 1.15 % (3σ of the worst phase's spacing error over the same draws), so the ring still takes most of the limit. In every draw ack toggled once for each load, 2.4 steps after its ph7 edge.

At tt every switching load settled as the cycle model predicts (2 cycles, 1 after FREQ 30 to 16 and 64 to 16, and 3 for the late load at FREQ 17 to 16), and every ack came 2.3 steps after its ph7 edge. The one release failure at tt came from the first form of the release check, which counted an ack that followed load 2 steps after rstb rose, while the synchronised reset still held. The check now waits for the reset to end, and the tt run was not repeated. At ff the same loads gave the same counts, the acks came 1.7 steps after ph7, and both end releases gave FREQ 16, Dmode 0 with ack equal to load. At ss the bench first failed because count B missed setup at the commit edge (note on count B at ss). With that fixed, FREQ 64 had its high time of 32 steps, and the bench failed on the late edges after an idle path and on the lost one-step pulse (see Known limits).

With count B fixed, the duty bench at ss ran all eight draws and failed, because no draw had a Dmode 7 pulse at `out` and Dmode 6 therefore had no period that ends. The other high times were about 0.2 steps short of the table. The ss CPU times are the `user` time of the failed runs.

## Known limits

- At ss an edge that follows a long idle time of its path comes 0.4 to 0.75 steps late (the first period after every release, and the first A edge at FREQ 64), which the switching bench counts as an unsettled load and a runt (note on the first period at ss). The cause has not been found.
- At ss the one-step high pulse of Dmode 7 at FREQ 16 does not reach `out`, because path B's toggles sample path A's toggles while they still move. The switching bench fails at its first load and the duty bench on Dmode 6 and 7 (note on short output pulses).
- A load in the late-load window at FREQ 16 to 21 takes 3 output cycles, so switch_cycles is missed at every corner (note on the late load at FREQ 17).
- The duty row is missed (1.76 % at ff and 1.93 % at tt), and the duty bench fails at ss. The VCO's phases alone take 1.15 % at tt on the redesigned VCO, and the adder adds a mean of +0.1 to +0.5 % and its own spread.
- The duty bench takes about 25 CPU-minutes a corner against 15, and the switching bench 9 to 14 against 6 (note on the benches' CPU time).
- The crossings (ss at −40 °C, ff at 125 °C and 0.665 V) were not run with the hand-written adder.
- The pulse-selecting mux, the registered write decision and path B taking path A's state differ from the reviewed plan and have not had an independent review.
