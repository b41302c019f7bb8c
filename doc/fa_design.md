# Flying adder

The adder turns the VCO's eight phases into the output clock. One phase step is Δ = T_VCO/8 (31.25 ps at 4 GHz). The output period is FREQ·Δ and the high time is H·Δ with H = ⌊FREQ/2⌋ − Dmode, the duty table of the reference paper (Huang and Gui, "A 250MHz-to-4GHz Δ-Σ Fractional-N Frequency Synthesizer with Adjustable Duty Cycle", ISCAS 2010, Table I and equations 3 and 4). Path A times every rising output edge and path B every falling one. Each of these paths has a pair of toggles on its own clock, and the XOR of the two pairs is `clk`, so a high pulse of one phase step comes out whole even though the two paths fire 31 ps apart. A third path, the commit path C, has no toggles. It fires one VCO cycle before each A edge and registers everything that the next period needs.

`ip/fa.spice` is written by hand as a top subcircuit `fa` and the small sub-circuits below it. The output buffer `ip/outbuf.spice` is a separate cell, and its output `out` comes back into the adder to clock the load sampler.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V nominal |
| rstb | in | Low stops the clock after the pulse in flight and loads FREQ = 16, Dmode = 0 (see Reset). Asynchronous, synchronised inside the adder |
| ph0 … ph7 | in | VCO phases, ph k rising k·Δ after ph0. Each drives one inverter of 2 fins, the same load as the loop's adder stand-in |
| f0 … f6 | in | FREQ, 16 to 64 |
| d0 … d2 | in | Dmode, 0 to 7 |
| load | in | A toggle requests the words on f and d |
| ack | out | Follows load once the words are taken |
| clk | out | Adder output, to the output buffer |
| out | in | The output buffer's output, which clocks the load sampler |

| Cell | Ports | Function |
|---|---|---|
| outbuf | vdd vss in out | Four inverters (3, 8, 20, 50 fins) into the 20 fF root of a clock tree, each drawn as parallel units |

## Sub-circuits

| Sub-circuit | Use |
|---|---|
| fa_inv1, fa_inv2, fa_inv3, fa_inv4, fa_inv6 | inverters, named by their fins |
| fa_nor2, fa_nor3, fa_nand2, fa_nand3 | static gates |
| fa_aoi22 | AOI22, also wired as an XOR or XNOR of two signals and their complements (count increment, cycle match, pending load, owed-edge flags, ack toggle, sampler clock select) |
| fa_aoi21 | AOI21, the latch that stretches the sampler's clock to the commit |
| fa_mux1 | pass-gate mux, for the bank selects and the reset selects |
| fa_xor | pass-gate XOR, in the high-time subtractor |
| fa_flop | C2MOS flop, the cycle counter |
| fa_latch | static latch with a regenerating pair, for C's and B's targets, the one-step flag and the halves of the static flops |
| fa_sync_flop | static master-slave flop, for the reset synchroniser, ack, the commit toggle and the owed-edge flops of A and B |
| fa_sampler | regenerative master-slave flop, the load sampler |
| fa_clear_flop, fa_set_flop | static flops held at 0 or 1 in reset, for the write decision, the armed flag and A's target |
| fa_word_latch_clear, fa_word_latch_set | running word latch with keeper and reset value |
| fa_phase_input | phase input, the same load on every phase |
| fa_clock_driver | ck3 and ck7 drivers |
| fa_high_time | H = ⌊FREQ/2⌋ − Dmode from the pins, complemented |
| fa_add6 | six-bit target adder, A's target plus FREQ or H |
| fa_minus8 | cycle bits of a commit target, one VCO cycle before A's next target |
| fa_select | the eight phase enables of a path from its target phase, with block inputs |
| fa_match_static | cycle match of the count against a target in AOI22 gates, a NAND3 and a NAND2 that forces it |
| fa_gates | the eight phase gates of path B or C, the hold latches of phases 4 to 7 and of phase 0's match, and the merge |
| fa_gates_direct | the eight phase gates of path A, enabled by its owed-edge flag, and the merge |
| fa_hold_latch | enable hold latch, open while ck3 is low |
| fa_phase_gate | enable latch and gate of one phase onto the merge node |
| fa_merge | merge node load and toggle clock driver |
| fa_toggle, fa_toggle_load | TSPC toggle with balanced rising and falling outputs, and a gate load equal to its input |
| fa_keeper | keeper of a toggle output, 60 nm devices |
| fa_path | the toggles of path A or B with their keepers, XOR drivers and a tap of the clock |
| fa_xor_unit, fa_output_xor | output XOR as a NAND of two NANDs, in two units with their halves swapped |
| fa | the adder |

## How it works

Edge times are counted in phase steps, t = 8c + s for VCO cycle c and phase s. Path A fires at t_A, then at t_A + FREQ, and path B fires at t_A + H. Since FREQ is at least 16, A fires at most once every two VCO cycles, and since H < FREQ, B always fires before the next A.

### Paths and targets

The three paths share the eight buffered phases. Each path has eight phase gates, one for each phase, onto a merge node of its own. Path A's merge drives the toggles that time the rising output edge (`zaq`, `zaqb`), and path B's the toggles of the falling edge (`zbq`, `zbqb`). Path C's merge driver output `kcm` and the two 6-fin inverters after it (`kcb`, `kc`) clock the commit.

Every target is absolute, a 6-bit value 8c + s in which c is the VCO cycle modulo 8 and s the phase. A free-running 3-bit cycle counter on ck3, the buffered rising edge of ph3, gives the cycle. Paths B and C fire when the counter equals the cycle of their target, at the phase of their target. Path A has no cycle match. Each commit arms it, and it fires on the next rise of its target phase, which comes one VCO cycle after the commit.

| Register | Bits | Clock | Contents |
|---|---|---|---|
| cycle counter | 3 | ck3 | VCO cycle modulo 8, in both polarities from flops of their own |
| A's target TA | 6 | A's own edge (`ka`) | A's next edge, TA + FREQ from the pins or from the running words |
| B's target | 6 | commit (`kcm`) | TA + H from the pins or from the running words |
| one | 1 | commit (`kcm`) | the chosen high time is one step |
| C's target | 6 | commit (`kc`) | the next commit, A's next target less 8 |
| commit toggle `tcq` | 1 | commit (`kc`) | flips at every commit |
| `tag`, `tbq` | 1 + 1 | A's and B's own edges | take `tcq`, so `goa` = `tcq` xor `tag` and `gob` = `tcq` xor `tbq` flag an owed edge |
| armed | 1 | commit (`kc`) | B may fire, cleared in reset |
| running words | 6 + 6 | write enable `wen` | FREQ mod 64 and H, in static latches |
| load sample `sq`, ack `ackq` | 1 + 1 | sampler clock `sclk` | load sampler and its answer |
| decision `dq` | 1 | commit (`kc`) | the commit writes |
| reset `rs1`, `rs2` | 2 | ck3 | two-flop synchroniser of rstb |

### Commit

Path C fires 8 steps, one VCO cycle, before A's target. Its own target is A's next target with the cycle less one (`fa_minus8`). At the commit:

- the decision flop takes the pending load, `pend` = `sq` xor `ackq`
- B's target latches take TA + H from the pin words or from the running words, picked by `pend`
- C's target latches take TA + FREQ − 8 from the pin words or from the running words, picked by `pend`
- the commit toggle flips, so A and B each owe one edge

Four six-bit adders (`fa_add6`) make TA + FREQ and TA + H for the running and the pin words, and two `fa_minus8` make the commit targets from them. The decision therefore only picks a bank, through one pass-gate mux in front of each latch. A's target (six static flops with a reset value) is registered at A's own edge from TA + FREQ of the pin or the running words, picked by `pend`, which cannot change between the commit and that edge because the sampler only moves at an output rise. No adder, count flop or word latch lies between the decision and an edge.

Path A's gates are enabled by `goa` alone (`fa_gates_direct`), so A fires on the first rise of its phase after the commit has armed it, 8 steps after the commit, and `tag` then takes the commit toggle's value. Arming A at the commit replaces the registered cycle match that path A once had, because that flop could take a passing target value at the ck3 edge and fire A spuriously (note "Registered cycle match and a passing target"). B's target latches open on `kcm`, one stage ahead of `kc`, because at H = 1 at ss the new target must reach the enable of a held phase within four steps of the commit (note "Path B misses a held phase at H = 1"). At every B edge `tbq` takes the commit toggle's value instead of toggling, so every B edge clears B's flag whatever came before (note "Path B's owed-edge flag out of step").

### Counter and matches

Each count bit comes from its own C2MOS flop and is buffered by a 3-fin inverter before it drives the three matches and the increment, because one flop's clocked output stage driving them all rose too slowly at ss (note "Count bits slow under their load at ss"). The match is made in static gates (`fa_match_static`), an AOI22 for each bit followed by a NAND3 and a NAND2. With pass-gate XORs the floating count nodes shared their charge with the match nodes, and the match through a NOR3 reached phase 0 too late at ss with 0.30 fF (notes "Charge sharing in path B's cycle match" and "Path B misses phase 0 at ss with doubled wire loads").

Phases 1 to 3 take the live match of the count. Phases 4 to 7 rise while a new count is still settling, so their enables and their match pass hold latches (`fa_hold_latch`) that close on ck3. Phase 0 rises only 3.2 steps after ck3 at ss with 0.30 fF, which is less than a match of the new count takes. Its match is therefore made from the counter's next value in the cycle before and held in the same way. Path C's enables are held off while `kc` is high (`runc` = NOR(rst, kc)), because its target changes then and a passing value could match the count at a phase that rises.

At a high time of one step, B's match is forced while B owes an edge (`forcen` = NAND(`gob`, `one`), with `one` latched together with B's target), because B's latched target reaches a phase-0 match too late at ss. B then fires on the first rise of its phase after it owes, one VCO cycle after the commit. That phase first rises one step after the commit, before B owes, so the forced match cannot fire B early.

The notes on these failures describe an intermediate design in which the commit came 7 steps before A and B's match was never forced. The design as built commits 8 steps ahead and forces B's match at a high time of one step.

### Phase gates

Each phase gate has an enable latch that is open while its phase is low, and a NOR of the latch and the inverted phase passes the phase in the enabled cycle only, so the selected pulse has no glitch. The enables come from `fa_select`, eight NOR3 gates on the target phase, with block inputs for phases 0 to 3, 4 and 5, and 6 and 7. A small NMOS from the latch node to ground, gated by the gate's output, completes the capture once the gate starts to pass its phase. Without it a late enable could leave the latch half discharged at ss and the edge up to 0.75 steps late. The eight pulses pull down one merge node, whose weak PMOS load and driver make the toggle clock, so every phase passes the same devices in the same place. Because every phase has its own enable latch, a path's target can jump by any number of phases from one period to the next.

### Toggles and output

Path B's toggles run free. One takes its own complement, and the other takes the complement of the first through its XOR driver, so a pair left unequal is made complementary at the next B edge. Path A's toggles take the complement of path B's state at each A edge, which starts the high pulse. B fires at least FREQ/2 steps before the next A edge, so A always samples a state that has been still for at least eight steps, and nothing samples A, which at H = 1 is still switching at the B edge. A lost or extra edge on either path is therefore gone after the next A edge. Toggle outputs and XOR inputs that feed fewer toggle inputs carry a dummy gate load, so every one of them sees the same load.

A TSPC output rises through two stages after its clock and falls through one. Each path's pair has one of each at every edge, and which toggle sets the output edge alternates. A falling toggle output always times a rising output edge and a rising one a falling edge, so the toggles are sized for equal delays and for delays that grow alike with the wire load. The rising output discharges y and the four stack nodes below it, which carry a wire load each, so those units are 4 fins wide, and two stacks of 2 fins pull the output down. For the same reason the XOR's first-level PMOS are 6 fins, because a falling output raises a middle node and the stack node below it (note "Duty against wire load"). The output XOR is a NAND of two NANDs, so every output edge passes one NMOS stack and one PMOS. The half of the XOR that switches at a given edge alternates too, and an edge through the bottom device of the output stack also moves the stack's middle node, so the second unit takes its inputs complemented, which puts the other half on top.

The devices that time an output edge (the phase inputs, the gate and pull-down of each phase, the merge driver, the toggles' clock-to-output stages, the XOR drivers, the XOR and every buffer stage) are drawn as parallel units or parallel cells. The mismatch draw gives each unit its own offset, as a layout of unit devices would, and their delays average.

### Differences from the reviewed plan

The adder differs from the plan that was reviewed in five points: it has three paths, its commit comes one VCO cycle before A, path A is armed by the commit instead of matching a cycle, path B's match is forced at a high time of one step, and the sampler's clock is stretched from the output rise to the commit. These points have had no independent review.

## Loading new words

You put the new words on f and d, toggle `load` at least 0.5 ns later, and hold the words until `ack` follows. This is the adder's words contract.

The load sampler (`fa_sampler`) is a regenerative master-slave flop with an 8-fin master pair and the clock devices of its feedback at the rails. Its clock `sclk` rises with `out`, the edge that the cores see, and an AOI21 latch holds it high until the next commit (`kcb`). Every output period is therefore sampled exactly once, the sample follows path A at every FREQ and phase, and the sampler has from the output rise to the commit to resolve. In reset one AOI22 switches `sclk` to ck3.

At the next commit the decision flop takes `pend`, and the targets take the pin banks. The running words are open from a writing commit until ack toggles (`wen` = `dq` and `pend` and not rst), so they hold the new words from the A edge that starts the new period. The ack flop (`fa_sync_flop` on `sclk`) toggles at the output rise after a writing commit (`ackq` takes `ackq` xor `dq`), which is the rise that starts the first period with the new words. The period that starts at that A edge uses the new FREQ and H and the running period ends with the old ones, so the output never shows a pulse narrower than the narrower of the old and new table's pulses.

Counted from the output period in which it arrives, every load reaches the new period within two output cycles. A load is taken at the first output rise at or after it, and the commit that follows comes 8 steps before the next A edge, which is still after that rise while the output lags its A edge by less than FREQ − 8 steps. A load that arrives on a rise itself is sampled by it and takes one cycle.

## Reset

rstb passes two `fa_sync_flop` stages on ck3. While the synchronised reset is high, path C is blocked, and paths A and B fire only the edges they owe from the last commit (`goa`, `gob`). The pulse in flight therefore ends whole and the clock rests low. Once both have fired (`idle` = rst and not `goa` and not `gob`), the counter is held at 0 and A's and C's targets take their reset values (A at cycle 3, phase 0, and C at cycle 2, phase 0). The running words are forced to FREQ = 16, Dmode = 0 for as long as rst is high.

In reset the sampler runs on ck3 and the ack flop takes the sample instead of toggling, so ack follows load one ck3 edge behind and a release never writes, whatever the words on the pins. The register block must issue its words again after a reset.

rstb must stay low for at least 8 VCO cycles (2 ns at 4 GHz) for the reset to take the targets. A shorter reset still ends the pulse in flight whole, but the release then does not come at the cycle model's fixed time.

After the release the first commit comes 24 steps and the first A edge 32 steps after the start of the VCO cycle whose ck3 edge ends the reset. The targets leave the counter two cycles before the first commit, because at ss with doubled wire loads the count released with the reset reached the commit's match only at the following ck3 edge (note "First commit lost at ss with doubled wire loads"). Path B is held off after a release until the first commit sets `armed`, because its stale target would match the restarted counter (note "Stale path B target after a release").

The toggles are not cleared by reset, because clearing them cut the last pulse short (note "Short pulse as rstb goes low"). Keepers (`fa_keeper`) hold them through a long reset, when their clocks stop low, and A taking the complement of B's state at each A edge heals any pair state at the first edges. A deck must start with the toggles' `y` nodes precharged (note "Toggle state at the start of a deck").

## Cycle model

`peafly/fa_measure.py` holds an event-driven cycle model of the adder (`simulate`) on the targets of A, B and C. It samples load at each output rise, A + lag, with the corner's lag as a parameter, and gives the A, B and C edges in phase steps and the ack toggles for a reset release, a list of loads and an optional fall of rstb. The model refuses a lag that does not put the sample between an A edge and the next commit (0 to 8 steps). The benches use it to place each load and to predict every period and every ack.

Its unit test `test_every_arrival_takes_at_most_two_cycles` sweeps the arrival of a load over a whole output period in quarter steps, with A on every phase, at lags of 2.7, 3.4, 4.6 and 5.4 steps. The loads go from FREQ 16 to 24 and 64 to FREQ 16, Dmode 7, from FREQ 16 to each of them, and from Dmode 7 to 0 at FREQ 16. Every load reaches its new period within two output cycles with no runt and is acked at the rise that starts that period. The test gives a worst case of 2 cycles over its 51712 arrivals, from the cycle model.

## Testbenches

Both benches run the VCO, the adder and the output buffer at 4 GHz with a maximum time step of 5 ps. Every run starts with the supply up, the ring kicked (one ring node at 0 V and the opposite one at vdd) and the adder in reset from initial conditions, with the toggles' `y` nodes precharged. Neither bench has yet been run on this write path.

### Duty bench

rstb is held low from the start and released 4 steps after the first rising edge of ph3 that puts the release at or after 0.8 ns. No pulse is in flight at the start, so three VCO cycles of reset are enough to clear the counter. The ph3 edge is taken from the draw's own 1 ns run of the VCO alone from the same kick, which also gives the frequency from which its loads are timed. The bench reads the reset synchroniser's first flop and aligns the cycle model to the ph3 edge that took the release. The control voltage for 4 GHz is found once for nominal devices in kicked runs of the VCO alone.

Dmode 0 runs from reset, and Dmode 1 to 7 are loaded in turn at FREQ = 16, the first 10.25 steps after the first output rise and then every 32 steps. The bench places them with fixed lags of 3.4, 4.6 and 2.7 steps at tt, ss and ff. Before the run, the cycle model checks every release phase on a grid of 1/8 step and requires each Dmode to get exactly two periods, the first period after the release included, and every load to be acked at least 3 steps before the next words change. At FREQ 16 the 0.5 ns that the words contract asks before a load leaves no room for two periods of a Dmode after an ack, so the bench changes the words only 0.1 ns before each load. In the cycle model the words then settle at least 8.35 steps before the commit that takes them at ss, 9.55 at tt and 10.25 at ff.

Each of seeds 1 to 8 sets a threshold offset of σ = 10 mV on every device of the flattened netlist, the VCO's included, and the bench runs two draws at once. The ph0 edges of each run are the grid of the cycle model, which names the Dmode of every period and the time of every ack. Every period after the release, the first included, is a sample of its own, whose duty error is its high time over its length against the table. The even and odd periods after the release are kept apart, because they pass different toggle edges. For each Dmode and parity the mean and the sample sigma are taken over the eight draws, and `error_pct` is the largest |mean| + 3σ, in percent of the period. The run fails if an output rise does not lie −1 to 8 steps after its A edge, if a period or high time is more than 0.45 step off the model's, or if ack does not toggle exactly once for each load, with a median delay of 0 to 4 steps after the output rise of its first new period and every toggle within one step of that median. The bench also prints each Dmode's mean and sigma and `vco_phase_3sigma_pct`, the largest 3σ over the draws of the error of any phase's rising edge against its place in the cycle, in percent of the output period.

### Switching bench

The switching bench uses nominal devices. Its heal run starts in reset with the toggles corrupted (path A's pair equal and path B's inverted) and releases rstb at 0.5 ns. The output must hold FREQ 16, Dmode 0 after at most two wrong periods. The same run gives the ph0 edges that clock the load runs, and the output's lag, the median of its last three rises behind ph0, which must agree within 0.5 step.

Two load runs then go side by side, each released 4 steps after a ph3 edge. Each load is placed against the output rise that the cycle model gives with the measured lag, at the first such rise that leaves the previous load its held periods (two of the new FREQ, one above FREQ 32) and keeps the words contract, with the words changed 0.5 ns before the load and at least 3 steps after the previous ack. A real rise can come up to a step before the modelled one, so each schedule also holds for a load that lands one step later. The phase of A is that of the A edge whose rise places the load.

| Run | Load | Against the modelled output rise | Phase of A |
|---|---|---|---|
| to17 | FREQ 16 to 21 | 1.5 steps before | any |
| to17 | FREQ 21 to 16 | 1.5 steps before | 2, which starts FREQ 16 on phase 7 |
| to17 | FREQ 16 to 17 | 0.5 step before | 7 |
| to17 | FREQ 17 to 22 | 1.5 steps before | any |
| to17 | FREQ 22 to 16 | 1.5 steps before | 1, which starts FREQ 16 on phase 7 |
| to17 | Dmode 0 to 7 at FREQ 16 | 8 steps before | any |
| to17 | Dmode 7 to 0 | 8 steps before | any |
| to17 | FREQ 16 to 17 | 0.5 step after | 7 |
| to16 | FREQ 16 to 30 | 8 steps before | any |
| to16 | FREQ 30 to 16 | as early after the previous ack as the words contract allows | any |
| to16 | FREQ 16 to 17 | 1.5 steps before | any |
| to16 | FREQ 17 to 16 | 0.5 step after | 7 |
| to16 | FREQ 16 to 22 | 1.5 steps before | any |
| to16 | FREQ 22 to 17 | 1.5 steps before | 7 |
| to16 | FREQ 17 to 16 | 0.5 step before | 7 |
| to16 | FREQ 16 to 64 | 8 steps before | any |
| to16 | FREQ 64 to 16 | 8 steps before | any |

For every load the bench prints the cycles it measured next to the cycles the model gives and counts runts, pulses shorter by more than half a step than the narrower of the old and new table's pulses. Ack must toggle once for each load at its predicted output rise.

Each load run ends with rstb pulled low 4 steps before the ck3 edge that opens the window of a commit, so the reset arrives while that commit's pulse is owed. The output must then give the edges that the model owes, every pulse must be whole against the words' table, and the output must rest low. In the to17 run rstb stays low for 2 ns, load toggles in the middle of it with FREQ 41, Dmode 5 on the pins, and rstb is released 4 steps after a ph3 edge. By the third output rise the clock must be at FREQ 16, Dmode 0, with ack equal to load and not toggling. The bench prints `cycles` (99 if a reset or ack check fails), `runts`, `rstb_failures` and `ack_failures`.

### Sampler bench

The sampler bench runs `fa_sampler` alone from the sign-off netlist, moves the data edge against the clock edge to find the metastable offset, and fits the regeneration time constant to the resolution times of offsets from 1e-15 to 1e-18 s. It prints `tau_ps`, `window_fs` and `mtbf_years` (note "Load sampler regeneration time constant").

## Known limits

- The sampler's regeneration time constant at ss with 0.30 fF is 3.56 ps, above the 2.5 ps that the architecture named for a ten-year MTBF. The MTBF there is about 6500 years at 10^4 loads a second, for the four steps of resolution time that the note "Load sampler regeneration time constant" takes at FREQ 16. Both figures come from the schematic, in that note's run of the sampler bench (`signoff sim signoff/peafly.toml sampler --corner ss --at wire_cap=0.3e-15`).
- The results of the duty and switching benches at each corner go in the datasheet, from the CI check.
