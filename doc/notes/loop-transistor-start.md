# Start of the ten-cycle transistor run

The ten reference cycles on transistors start on the settled control voltage of the settling run, with the bias and pump at the rest state that a 250 ns run of those two blocks alone reaches, and with the reference placed on the divider's first edge less the settled offset. A DC operating point of the whole loop does not converge (the PFD and divider latches and the bias have several solutions, and gmin and source stepping fail), so the run starts with `uic`.

The first such runs were not at rest. With `uic`, a capacitor from a bias line to vdd (1 pF on vbp) started as if vdd were at 0 V, because only the bias and pump nodes had initial conditions. vbp jumped to 1.1 V, the replica loop and the dump buffer were kicked off their rest point, the dump node fell by about 26 mV/ns and fb ran early by up to 160 ps at tt. The same start of the bias and pump alone showed the same drift, and a start from their DC point did not.

The decks now give initial conditions to every node that a source drives (vdd, the enables and every code bit) and to the PFD's nodes at rest, and the dump node holds within 1 mV. At tt the transistor VCO still runs slightly fast against the fitted model, so fb drifts early to 45 ps before the loop turns it, and the run holds no cycle inside the 20 ps window. At ss it stays within 5 ps from the start. Seen in the loop bench and in decks of the bias and pump alone at tt.
