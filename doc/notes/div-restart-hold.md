# Divider restart with the counter still running

With junction capacitance on every device, the restart case of the div bench at tt gave a first fb edge 481 ps early (two VCO periods at 4 GHz) when the release edge of the reference came 14 ps before phase 7. The other three release phases stayed within 20 ps of the next reference edge.

The bench raised the reference for only 0.25 ns between the clear edge, which takes restart into the arm flop, and the next low phase, where the samplers open. The go flop samples run on the selected clock, and here its only rising edge came 15 ps after run fell, before run had reached the flop. The samplers then moved the clock select, the selected clock stopped for two periods, and run was high again before the go flop saw it low. The counter never stopped and kept its old count.

A real reference stays high for 2 ns after the clear edge, so the go flop sees many clock edges with run low. The bench now holds the reference high for three VCO periods after the clear edge, which is still shorter than the reference. The worst restart error at tt is then 20 ps against a delta of 31 ps. A restart whose first fb edge misses the next reference edge by more than delta now counts as a divider error, so the row catches it.

Seen in the div bench at tt, and in a restart deck with the go flop's nodes probed.
