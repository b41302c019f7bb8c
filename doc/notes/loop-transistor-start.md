# Start of the ten-cycle transistor run

The ten reference cycles on transistors are meant to start in lock: vctrl at the settled value of the settling run, the bias and pump at rest, and the reference placed on the divider's first edge less the settled offset. A DC operating point of the whole loop does not converge (the PFD and divider latches and the bias have several solutions, and gmin and source stepping fail), so the run starts with `uic` from the node voltages of the bias and pump at rest.

That start is not at rest. With `uic` the capacitors that sit between a bias line and the supply (1 pF on vbp) do not start at the voltages that the node list gives, and the replica loop and the dump buffer are kicked off their rest point. In the run at tt the dump node then falls by about 26 mV/ns, vctrl is pulled down by about 10 mV in the first 14 ns, and fb runs early by up to 160 ps before the loop pulls it back. The same start in a deck of the bias and pump alone shows the same drift, while a start from their DC operating point stays put.

Not fixed yet. The run still shows the right count in every fb period and an error that shrinks at every one of its last five edges, which the bench reports as the correction of the right sign, but it holds no cycle inside the 20 ps window (tran_locked_cycles = 0). A start from a DC point of the pump with the digital blocks held by initial conditions is the next thing to try.
