# Divider bench over its CPU budget

The div bench takes 2.4 to 4.0 CPU-minutes a corner against the 2 of the plan. At tt and 0.30 fF it took 147 s before the wire-load mend and 144 s after it, on nearly the same number of time points (10 880 before and 10 882 after), so the mend did not slow it. The same bench took 184 s at tt and 0.15 fF (10 909 points), 200 to 207 s at ss and 200 to 241 s at ff while the machine carried a load average of 8 from other runs, so much of the spread is the load.

Nearly every time point sits at the bench's maximum step, a thirtieth of the VCO period, so the cost scales with that step. A restart deck at ff and 4 GHz with 20 or 24 steps a cycle stopped at 0.14 ns with "timestep too small" on the squaring inverter's input (square0), most likely because that node is driven from its sine through 200 Ω and its time constant lies far below the step. The step was therefore kept. A coarser step needs phase sources without that stiff node, and a shorter run needs fewer cycles per ratio, for example judging the first period after each release against the measured fixed delay instead of the second period. Neither has been built.

Seen in the div bench at tt, ss and ff, and in restart decks of the bench at ff with the step changed.
