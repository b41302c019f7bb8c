# Start of the ten-cycle transistor run

The ten reference cycles on transistors start with the bias and pump at the rest state that a 250 ns run of those two blocks alone reaches. The divider is released by a lone reference edge, and the compared reference edges follow on its first divided edge. A DC operating point of the whole loop does not converge (the PFD and divider latches and the bias have several solutions, and gmin and source stepping fail), so the run starts with `uic`.

The first such runs were not at rest. With `uic`, a capacitor from a bias line to vdd (1 pF on vbp) started as if vdd were at 0 V, because only the bias and pump nodes had initial conditions. vbp jumped to 1.1 V, the replica loop and the dump buffer were kicked off their rest point, the dump node fell by about 26 mV/ns and fb ran early by up to 160 ps at tt. The same start of the bias and pump alone showed the same drift, and a start from their DC point did not.

The decks now give initial conditions to every node that a source drives (vdd, the enables and every code bit) and to the PFD's nodes at rest, and the dump node holds within 1 mV.

That start was still not in lock. The run began on the settling run's final vctrl, which is where the behavioural oscillator runs at N × 250 MHz, with the reference on the divider's first edge less the settled offset. The cubic fit over the whole window missed the transistor ring by up to 0.4 % (about 10 MHz, or 4 mV). At tt fb drifted from -1 ps to -45 ps in ten cycles before the loop turned it, and the run held no cycle inside the 20 ps window.

The oscillator is now fitted over seven points within 60 mV of the searched lock voltage and moved to pass through the point measured there (worst residue 0.011 % at tt). The transistor run takes its start from short probes of the whole loop deck, each with only the start edge. Two probes, 8 mV either side of the searched voltage, give the ring frequency and mean vctrl over 1.5 ns and the filter voltage that C1 and C2 share. Straight lines through the two give the start voltage at which the ring runs at N × 250 MHz once C1 and C2 share their charge.

The first divided edge was at first taken from the same two probes by a straight line, and at ff the run then began 22 ps off. The divider starts on the first phase to rise after the start edge, so that edge jumps by an eighth of a ring period where the choice of phase changes between the probes. A third probe from the start voltage itself now gives the edge exactly, because the transistor run is the same deck up to its first compared edge. The compared reference edges are placed on it, less the 7.5 to 8.5 ps from the start of the source's edge to its crossing at the PFD, which an earlier run left out (it began 8.6 ps early). Seen in the loop bench at tt, ss and ff.
