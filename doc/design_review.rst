Design review
=============

The plan of peafly was reviewed before design work by reviewers who had no part in it and saw only the specification and the plan. They worked concrete cases through it by hand and reported the faults they could show. The plan was then fixed. A second reading of the fixed plan found six more cases (R1 to R6). No circuit was simulated in either review. The first loop that landed was then read as a design review, netlists, benches, figures and waveforms, and that review found B1 to B11.

The table gives each failing case, its severity, the fix, and the test or run that covers it now. Where the part is not built yet, the entry says so and names its line in ``signoff/pending``.

Severity *serious* means that, as first written, the plan fails a binding row or CI.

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
     - The PFD's guard stops the pump 250 ps after a lone UP or DN edge, the divider restarts on the first phase after the reference edge (within Δ), and good edges are counted in the ref domain.
     - The model bench's relock row at every corner and every N, with the guard, hold and restart of the controller, and the leakage either way. The div bench counts a restart that misses Δ as a divider error. Logic bench case ``ref_loss_locked``.
   * - DR6
     - At ss with N = 16, band 15 locks near vctrl = 0.2 V where a plain dump-node pump gives DN −18 % and UP +8 %, so the static offset exceeds the lock window.
     - serious
     - A replica branch and its amplifier set the UP bias to match DN at the present vctrl. The PFD reset delay is 30 to 60 ps.
     - The cp bench prints ``mismatch_pct`` across the control window at codes 1, 8 and 31 at every corner (row ``pump_mismatch``, at most 5 %).
   * - DR7
     - The whole-transistor loop with the adder took 43 to 77 minutes a corner.
     - serious
     - The loop deck holds the loop alone (``peafly_loop``), with the adder's input stages as loads. The loop bench uses the settling run with the behavioural oscillator and divider, whose length is the linear loop's settling time plus 40 ns, and ten reference cycles on transistors started in lock. The whole-transistor lock at tt is the make target ``lock-full``.
     - The loop bench's figures, each naming its run: the settling run from preset on vset with a 100 ps phase error, sized by the linear loop with the pump current measured at that corner, and the ten-cycle transistor run started in lock with a 25 ps reference step. The ``lock-full`` run at tt is recorded in ``doc/lock_full.md`` (28 locked edges, 55 CPU-minutes).
   * - DR8
     - CI came to about 700 CPU-minutes, with a 63-minute duty job at each corner.
     - serious
     - Each bench has a CPU budget at each corner, under 200 CPU-minutes in all, so CI also lands on a 2-core machine.
     - CI prints every bench's CPU time at each corner, and the README records the wall time of the last CI run.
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
     - A 5-bit pump code in 2.5 µA steps, and a (band, N) table generated by the model at all three corners.
     - The model bench's bandwidth and phase margin rows at every corner and N, with the band that the search picks and the code of the committed table (``model/pump_table.csv``, ``rtl/pump_table.svh``, generated by ``scripts/pump_table.py`` from tt, ss and ff). The crossings run the pump with passives at 0.8 and 1.2 (``doc/crossings.md``).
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
   * - A1
     - The plan's path mux moves its select by at most two phases while the old and new phases are at the same level. The built adder instead gates each phase through its own enable latch and merges the eight gated phases on one node with a weak PMOS load, so a path fires on one edge of the selected phase in the enabled VCO cycle.
     - change
     - The change removes the select-move timing of the plan. Its own timing windows are given in the adder's design notes.
     - Not reviewed yet by reviewers outside the design (pending ``adder-review``). The duty and switching benches run it at every corner.
