Design review
=============

The plan of peafly was reviewed before design work by reviewers who had no part in it and saw only the specification and the plan. They worked concrete cases through it by hand and reported the faults they could show. The plan was then fixed. A second reading of the fixed plan found six more cases (R1 to R6). No circuit was simulated in either review. The first loop that landed was then read as a design review, netlists, benches, figures and waveforms, and that review found B1 to B11.

The release candidate was read in the same way, and that review found C1 to C17. A second reading of that review worked the fix first proposed for C1 through once more at ss and found D1 to D5. Only the adder's rows of these two readings (C1 to C5 and D1 to D5) and C6 are entered here. C7 to C17 belong to other parts of the design (the loop model, the analog blocks and their benches, and the controller) and are not yet entered. E rows are faults found later in runs of the released design.

The table gives each failing case, its severity, the fix, and the test or run that covers it now. Where the part is not built yet, the entry says so and names its line in ``signoff/pending``.

Severity *serious* means that, as first written, the plan fails a binding row or CI. For the C and D rows it means that the release candidate, or the fix first proposed for C1, fails a binding row, hides a failure from a bench or breaks a rule of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The controller counted reference cycles by sampling a 125 MHz toggle of ref with ctlclk. At N = 16 every sample reads the same and the window never closes, and at N = 12 the count aliases to four times its value.
     - serious
     - An 8-bit counter on ref marks windows of 256 reference cycles. Its MSB crosses into ctlclk through two flops, and ctlclk cycles are counted between its edges.
     - Logic bench cases ``lock_n8``, ``lock_n12`` and ``lock_n16`` (module ``window_counter``).
   * - DR2
     - A binary search over bands 8, 4 or 12, and so on, never measured band 0, which at ff and N = 8 may be the only band that reaches 2.0 GHz.
     - serious
     - Successive approximation from the MSB keeps each bit on a count below 8·N, so every code from 0 to 15 can result.
     - Logic bench cases ``end_band_bottom`` (band 0) and ``end_band_top`` (band 15).
   * - DR3
     - A calibration that could not succeed went unflagged, and vctrl went to the rail with nothing timing out.
     - serious
     - cal_fail is raised, and the pump turned off, when SETTLE has not locked after eight windows (R4 changes the end-band test).
     - Logic bench case ``calibration_fail``: cal_fail is raised and the pump is off.
   * - DR4
     - vset at vdd/2 sat 18 to 33 % into a band's span, so the search kept a band that could not reach the target, and a ±1 count over 256 cycles still declared lock while the loop slipped.
     - serious
     - vset is made at the voltage where a band's frequency is halfway across its span, the bands are designed for 30 % overlap, and lock is decided over 2048-cycle windows.
     - The vco bench takes vset from the pump's own preset and prints where f(vset) lies in each band's span (``vset_pos_min_pct``, ``vset_pos_max_pct``) and the overlap at every corner. Logic bench case ``slipping_loop``: a loop that slips is never declared locked over 2048-cycle windows.
   * - DR5
     - Relock took 204 to 348 ns, from half a reference period of DN before the hold, a restart error of up to one VCO period and the slow pole of the filter zero.
     - serious
     - The PFD's guard stops the pump 250 ps after a lone UP or DN edge, the divider restarts within Δ of the reference edge (C6), and good edges are counted in the ref domain.
     - The model bench's relock row at every corner and every N over 16 return phases, with the guard, hold and restart of the controller, and the leakage either way. The div bench counts a restart whose first fb edge lies more than the guard time less 40 ps from its reference edge as a divider error. Logic bench cases ``ref_loss_locked`` and ``ref_loss_returns``.
   * - DR6
     - At ss with N = 16, band 15 locks near vctrl = 0.2 V where a plain dump-node pump gives DN −18 % and UP +8 %, so the static offset exceeds the lock window.
     - serious
     - A replica branch and its amplifier set the UP bias to match DN at the present vctrl. The PFD reset delay is 30 to 60 ps.
     - The cp bench prints ``mismatch_pct`` across the control window at codes 1, 8 and 31 at every corner (row ``pump_mismatch``, at most 5 %).
   * - DR7
     - The whole-transistor loop with the adder took 43 to 77 minutes a corner.
     - serious
     - The loop deck holds the loop alone (``peafly_loop``), with the adder's input stages as loads. The loop bench uses the settling run with the behavioural oscillator and divider, whose length is the linear loop's settling time plus 40 ns, and ten reference cycles on transistors started in lock. The whole-transistor lock at tt is the make target ``lock-full``.
     - The loop bench's figures, each naming its run: the settling run from preset on vset with a 100 ps phase error, sized by the linear loop with the pump's narrow-pulse gain measured at that corner, and the ten-cycle transistor run started at the settling run's offset with a 55 ps reference step. The ``lock-full`` run at tt recorded in ``doc/lock_full.md`` (28 locked edges, 55 CPU-minutes) predates junction capacitance and the redesigned VCO, and has not been repeated on the present blocks.
   * - DR8
     - CI came to about 700 CPU-minutes, with a 63-minute duty job at each corner.
     - serious
     - Each bench has a CPU budget at each corner, under 200 CPU-minutes in all, so CI also lands on a 2-core machine.
     - CI prints every bench's CPU and wall time at each corner, and the README records them for the last CI check. Not met: the benches take more than 200 CPU-minutes (pending ``ci-cpu-budget``).
   * - DR9
     - One toggle flop had no defined state after power-up, inverted for good after one missed edge, and could not toggle twice in 31 ps at ss.
     - serious
     - One toggle flop per path with an XOR, cleared by rstb, which also loads FREQ = 16 and Dmode = 0.
     - The duty bench starts from rstb and includes Dmode 7 at FREQ = 16. The switching bench loads Dmode 0 and 7 right after an A edge.
   * - DR10
     - ph0 also clocked the divider, which made it 4 to 9 ps late, and the budget had no term for the mean duty error.
     - serious
     - Every ring node drives two equal buffers, one for the adder and one for the divider.
     - The duty bench prints the mean and sigma of the error at each Dmode.
   * - DR11
     - Icp·R does not cancel over corners, and a 4-bit pump code steps ±7 %, so ss at N = 16 reached 14 MHz and 54.5° of margin.
     - serious
     - A 5-bit pump code in steps of about 2.2 µA at tt, and a (band, N) table generated by the model at the three corners and the four crossings.
     - The model bench's bandwidth and phase margin rows at every corner and N, with the band that the search picks and the code of the committed table (``model/pump_table.csv``, ``rtl/pump_table.svh``, generated by ``scripts/pump_table.py`` from tt, ss, ff and the four crossings), and its rows at the two ff crossings. The crossings record runs the pump and the model with passives at 0.8 and 1.2 (``doc/crossings.md``).
   * - R1
     - Lowering FREQ right after an A edge (64 to 16) leaves path B on its old schedule. B misses its falling edge and the XOR output stays inverted, and 30 to 16 leaves a low pulse of one Δ.
     - serious
     - Path B is no longer an independent accumulator. In the cycle before each A edge one shared adder loads B from A's select plus H, and the new words are taken at that commit, so the period that starts at that A edge uses the new FREQ and H and the running period ends with the old ones.
     - The switching bench loads 16 to 64 to 16 and 16 to 30 to 16, with 64 to 16 just after an output rise in the second period at 64, and counts cycles and runts at every corner.
   * - R2
     - The search keeps the highest band whose frequency at vset is below the target, which can be a band that tops out below the target although the next band up would lock. This holds at 30 % overlap too.
     - serious
     - After the search, the chosen band and the next one up are measured over 2048 reference cycles each and the nearer one is kept.
     - Logic bench cases ``band_choice_upper`` and ``band_choice_lower`` (state CHOOSE).
   * - R3
     - A change of N while locked never starts a new search, and the reference monitor then reports a good reference as lost.
     - serious
     - An accepted change of N, or a loss of lock with the reference present, returns to PRESET. The divider takes a new N only while restart holds it.
     - Logic bench case ``ratio_change``.
   * - R4
     - cal_fail rejects 2 GHz and 4 GHz when the end band reaches them only away from vset.
     - serious
     - No count test at the end of the search. SETTLE tries the end band, and cal_fail is raised only when it has not locked after eight windows.
     - Logic bench cases ``end_band_bottom`` and ``end_band_top``.
   * - R5
     - The adder's two paths can leave reset one VCO cycle apart and stay there, so the output shows only glitches.
     - serious
     - The release of rstb passes a two-flop synchroniser on the adder's own clock, and path B is loaded from path A's state, so the paths cannot drift apart.
     - The switching bench releases rstb at 0, 2, 4 and 6 phase steps after ph3, at the end of its two load runs, and checks the period and duty that follow (``rstb_failures``).
   * - R6
     - A reference loss during the search resumes with an unfinished band code and a pump code that SETTLE never loaded.
     - serious
     - Held codes are resumed only when HOLD was entered from LOCKED. From any other state the controller returns to PRESET after four good edges.
     - Logic bench case ``ref_loss_search``.
   * - B1
     - No device carried junction geometry, so no drain or source had diffusion capacitance. A five-stage ring of 4-fin inverters at tt runs at a 23.9 ps period bare and 33.7 ps with junction areas, so every timing, frequency and power figure was optimistic.
     - serious
     - Every device carries ASEJ, ADEJ, PSEJ and PDEJ from its fins (width nfin × 27 nm, length half the 54 nm gate pitch), written once a file as ``.func aj`` and ``pj``. The kit's cards leave the junction coefficients unset, so BSIM-CMG's defaults apply. Every block was re-centred.
     - ``tests/test_junctions.py`` checks every device line of ``ip/`` against its fins. Every bench was rerun on the new netlists.
   * - B2
     - Bands 12 to 15 lay above 4 GHz at tt, the pairs that carry 2 to 4 GHz overlapped 55 to 70 %, Kvco near 4 GHz was 4.7 GHz/V and the ring ran at 0.75 vdd, which cost spur margin, R1 noise, bandwidth steps and matching.
     - serious
     - Band capacitors weighted 36 : 76 : 148 : 316 fins with a fixed 48-fin capacitor, a ring of twice the width, a fixed path that carries 67 to 70 % of the ring current at vset, and a 160-fin header.
     - The vco bench prints ``kvco_4g_ghz_per_v``, ``overlap_2to4_min_pct`` and ``overlap_2to4_max_pct`` at every corner, and the duty bench prints the spread of the VCO's phases alone. Partly met: Kvco at 4 GHz is 2.5, 3.1 and 2.7 GHz/V (tt, ss, ff) against about 2.5, the ring runs at 0.80 vdd, and pairs in the low bands overlap 60 to 75 % (``doc/notes/vco-band-steps.md``).
   * - B3
     - locked_cycles counted the settling run and passed a transistor run that ended outside ±20 ps, the pump code used nominal R and C at every corner, and the loop ran at N = 12 only.
     - serious
     - The loop bench runs N = 12 at tt, 16 at ss and 8 at ff. The pump code comes from the corner's R and C and the unit current measured in the run, the run length from the linear loop's settling time with the measured narrow-pulse gain plus 40 ns, and locked_cycles is 0 unless the transistor run's last edges are inside ±20 ps.
     - The loop bench at every corner, and the unit test of the lock gate in ``tests/test_loop_bench.py``.
   * - B4
     - At ff the transistor pump settled with fb about 6 ps early against a 25 ps step, so the phase-step agreement missed 20 % from the offset alone.
     - serious
     - The transistor run starts at the settling run's offset with the pump held off until the divider is released, steps the reference by 55 ps, and compares deviations from each run's own pre-step mean, with the model's parameters measured in the same bench run.
     - The loop bench's ``agreement_pct`` at every corner (``doc/notes/loop-agreement-start.md``).
   * - B5
     - vset came from an offline formula, logic inputs were ideal sources, and the power window ended before the bias and replica settled.
     - serious
     - vset comes from the pump's own preset in the same run, every logic input passes a source impedance with real edges, and power is averaged in steady state at lock.
     - The vco, model, loop, cp and power benches.
   * - B6
     - The adder's load synchroniser was one flop without regeneration whose output set the write enable in the same cycle, so a load on the sampling edge could corrupt the words and leave path B stopped until rstb.
     - serious
     - Two regenerative flops sample load and the write decision is registered. Path A's toggles take the complement of path B's state at each A edge, while path B has been still for at least 8 steps, so a lost or extra edge heals at the next A edge. The controller holds the adder in reset until LOCKED.
     - The switching bench's start from a corrupted toggle state, which must heal within two periods, and the logic bench's check of rstb until lock.
   * - B7
     - rstb left the adder in a state that depended on the parity of earlier loads.
     - serious
     - During reset the synchroniser follows load and ack is loaded from it, so the adder leaves reset at FREQ 16, Dmode 0 with ack equal to load, and the register block re-issues its words.
     - The switching bench's release of rstb with load high and other words on the pins, and the logic bench case ``reset_after_load``.
   * - B8
     - The duty bench averaged two periods whose edges pass different toggle devices, which halved an alternating error.
     - serious
     - Every period is a sample of its own, odd and even periods are kept apart, and the worse is reported.
     - The duty bench, and the unit test of the duty measure with an alternating error in ``tests/test_fa_measure.py``.
   * - B9
     - No bench checked ack.
     - serious
     - Both adder benches record ack and require exactly one toggle per load at the expected edge within one step, and none after rstb.
     - The duty and switching benches.
   * - B10
     - The adder netlist was the flat output of a generator script.
     - serious
     - ``ip/fa.spice`` is written by hand as small sub-circuits. The mismatch writer flattens the netlist before drawing, so every device instance gets its own offset.
     - The duty and switching benches on the hand-written netlist, and the unit test in ``tests/test_mismatch.py`` that two instances of one sub-circuit draw different offsets.
   * - B11
     - signoff ran up to 8 benches at once, each with up to 3 ngspice runs, so about 24 processes shared 8 cores and the loop bench was killed at the 30-minute limit.
     - serious
     - ``make test`` runs ``signoff run -j`` with half the cores and two ngspice runs a bench, so ngspice runs never outnumber the cores. Each bench's CPU budget is kept by count.
     - CI prints every bench's CPU and wall time at each corner (``scripts/cpu_table.py``), and the README records both for the last run.
   * - C1
     - The commit sat on ck3 at a fixed VCO phase, so a load had to be sampled 13 + s steps before the A edge it fed (s = A's phase). Counted from the output period in which it arrives, a load just before an output rise waited a period more. At FREQ 16 that window was s + L − 3 steps wide at every phase of A, L being the output's lag behind A, which made it 1.2 to 8.6 steps at ss, and at ss there were windows up to FREQ 24.
     - serious
     - The sample and the commit follow path A. The sampler takes load at every rising edge of ``out``, and a commit path C fires one VCO cycle (8 steps) before A's target. At the commit the decision picks between banks made for the running and the pin words, for B's target and C's next target, and A's target is registered at A's own edge from the bank that the same pending load picks.
     - The switching bench, whose loads are placed against the modelled output rise and include FREQ 16 to 17 and 17 to 16 with A on phase 7, half a step before and after the rise. The cycle model's unit test ``test_every_arrival_takes_at_most_two_cycles`` in ``tests/test_fa_measure.py`` sweeps the arrival over a whole output period in quarter steps at FREQ 16 to 24 and 64, every phase of A and lags of 2.7 to 5.4 steps, and gives at most 2 cycles over 51712 arrivals.
   * - C2
     - The switching bench timed each load from an A edge, so where it landed against the counting edge moved with the corner's lag (the Dmode 0 to 7 load landed 0.6 step after the rise at tt and 0.2 before it at ss). FREQ 16 with A on phase 7, the widest window, was never run.
     - serious
     - Every load is placed against the output rise that the cycle model gives with the lag measured in the bench's own first run, and each schedule also holds for a load that lands one step late. The cycle model sweeps the arrival over a whole output period.
     - The switching bench, which prints the cycles it measured next to the model's for every load, with FREQ 16 to 17 at A on phase 7 on both sides of the rise. The cycle model's sweep in ``tests/test_fa_measure.py``.
   * - C3
     - rstb falling cleared the toggles and reloaded the counts at once, so the pulse in flight was cut (4.1 steps against 8 at ss), a runt on the cores' clock tree, and the switching bench dropped those edges.
     - serious
     - While the synchronised reset is high the commit path is blocked, and paths A and B fire only the edges they owe from the last commit, so the pulse in flight ends whole and the clock rests low. Only then are the cycle counter and the targets reset. The toggles are not cleared, and keepers hold them through a long reset. rstb must stay low for at least 8 VCO cycles for the reset to take the targets.
     - The switching bench ends each load run with rstb pulled low while a commit's pulse is owed, and requires the owed edges, every pulse whole and the output resting low (``rstb_failures``). The cycle model's unit test ``test_reset_entry_completes_the_committed_pulse_and_stops``.
   * - C4
     - The load synchroniser's second stage got well under half a VCO cycle to resolve (about 40 ps at ss with 0.30 fF), and no regeneration time constant or MTBF was stated. A metastable decision half-drives the write enable.
     - serious
     - A regenerative sampler (``fa_sampler``, an 8-fin master pair with the clock devices of its feedback at the rails) on the rising edge of ``out``, with its clock held high until the next commit, so it resolves from the output rise to the commit. Its τ at ss with 0.30 fF is 3.56 ps, above the 2.5 ps planned, and the MTBF there is about 6500 years at 10^4 loads a second (schematic, sampler bench with ``--at wire_cap=0.3e-15``, note "Load sampler regeneration time constant").
     - The sampler bench (``tau_ps``, ``window_fs``, ``mtbf_years``) at every corner, and the figure in the datasheet.
   * - C5
     - The duty bench skipped the first period after each release of rstb, which at ss on an earlier datapath measured +0.93 % mean and 2.17 % with its sigma. The cores get that period after every reset, and ``signoff/pending`` did not list it.
     - serious
     - The duty bench counts every period after the release, the first included, as a sample of its own against the cycle model's Dmode, so that period enters ``error_pct``.
     - The duty bench at every corner.
   * - C6
     - A restart's first fb edge landed one divider delay plus up to Δ late, past the guard at ff, N = 8, or a VCO cycle early.
     - serious
     - The count starts on the last phase at or before the edge, and go stays low in restart.
     - The div bench's first period at every N.
   * - D1
     - Path A still stepped its select and count on ck3 of its own VCO cycle, so with A on phase 7 the new FREQ had 2 steps to pass the word latches and the step adder. FREQ 16 to 17 fired A 8 steps early with a 1-step runt.
     - serious
     - Path A has no count and no cycle match. Its next target is made for the running and the pin FREQ by adders of their own and registered at A's own edge, picked by the pending load, and each commit arms A to fire on the next rise of its target phase.
     - The switching bench's FREQ 16 to 17 and 17 to 16 loads with A on phase 7. The cycle model's unit test ``test_freq_17_on_phase_7_takes_two_cycles_on_both_sides_of_the_rise``.
   * - D2
     - B's count ran on ck3, and with A on phases 6 and 7 the first ck3 after the commit came 1 to 2 steps later. A count flop at ss with 0.30 fF takes 65 ps, so B kept its old count or fired a cycle off (a high time of 8 for 1, or a runt).
     - serious
     - B's target is absolute (VCO cycle and phase), latched at the commit from two banks and compared in static gates with a free-running cycle counter on ck3. Phases 4 to 7 take held enables and phase 0 a held match of the counter's next value. At a high time of one step B's match is forced while B owes an edge.
     - The switching bench's Dmode 0 to 7 and 7 to 0 loads and its FREQ 17 loads with A walking through the phases, and the duty bench's Dmode 7 periods at every corner.
   * - D3
     - A sampler on the adder's ``clk``, as first proposed, would sample four buffer stages before the ``out`` rise that the bench counts, so a load 0.1 step after the sample would lie in the earlier period and take 3 cycles.
     - serious
     - The sampler is clocked from ``out``, the output buffer's output, which the adder takes as an input.
     - The switching bench's loads half a step before and after the modelled ``out`` rise. The cycle model's unit test ``test_a_load_is_sampled_at_the_output_rise``.
   * - D4
     - Select A already held the next edge's phase at every sampling instant, so a phase decoded from it was off by FREQ mod 8. At FREQ 17 with A moving from phase 7 to 0, one period was sampled twice and the next never.
     - serious
     - No phase is decoded from A's select. The sampler runs on the output's own rising edge, and the commit fires from a target of its own, made at the previous commit from the A edge that it precedes.
     - The switching bench's FREQ 17 loads, where A moves one phase a period and passes from phase 7 to 0. The cycle model's sweep at every phase of A.
   * - D5
     - Both proposed sample clocks stop with path A in reset, so a load toggled while rstb is low would leave sample and ack apart at the release, and the adder would write the pin words and toggle ack.
     - serious
     - In reset the sampler is clocked by ck3 and ack is loaded from the sample, so ack follows load one ck3 edge behind and a release never writes.
     - The switching bench's release of rstb after load toggled with FREQ 41, Dmode 5 on the pins, which must give FREQ 16, Dmode 0 with ack equal to load and still. The cycle model's unit tests ``test_reset_leaves_ack_equal_to_load`` and ``test_ack_follows_load_in_reset_after_a_fall``.
   * - E1
     - HOLD stopped the pump 14 reference periods after a missing edge, so relock at ss and ff, N = 8, reached 2 µs.
     - serious
     - The monitor stops the pump in the fb domain two fb edges after.
     - Logic bench ``ref_loss_returns`` cases, model relock over return phases.
   * - E2
     - The model's Kvco at lock mixed two VCO runs, up to 55 % high, hiding 6.5 MHz at ff with R and C at 1.2.
     - serious
     - Kvco from one settled run; table sized over seven cases.
     - Rows kvco_at_lock and the ff crossings' bandwidths.
   * - A1
     - The plan's path mux moves its select by at most two phases while the old and new phases are at the same level. The built adder instead gates each phase through its own enable latch and merges the eight gated phases on one node with a weak PMOS load, so a path fires on one edge of the selected phase in the enabled VCO cycle.
     - change
     - The change removes the select-move timing of the plan. Its own timing windows are given in the adder's design notes.
     - The review of the built loop and adder read the pulse-selecting adder as built and found B6 to B10, and the review of the release candidate found C1 to C5 and D1 to D5, whose fixes are above. The hand-written adder keeps pulse gating, and the architecture now describes it. The adder with its new write path differs from the plan of the review in the points that the adder's design document (Flying adder, How it works) lists: three paths, the commit a VCO cycle before A, path A armed by the commit, path B forced at a one-step high time, and the sampler's clock stretched to the commit. These points have had no independent review. The duty and switching benches run the adder at every corner in the CI check.
