# Adder enables missed the next ph0 edge

The first netlist clocked the controller on ph4 and decoded the path enables through the counter's static inverters, a zero detect and a second NOR. In a tt run with pulse phases at 4 GHz the enable for phase 0 settled about 90 ps after the ph4 edge, while ph0 rose 100 ps after it, so the latch for phase 0 closed on the old value. Path A never fired, and the output ran at half the frequency with only path B toggling.

The controller now runs on ph3, one phase step earlier, and the enables are decoded straight from the flop nodes with one NOR4 (count zero and the top select bit) and one NOR2 (the two low select bits). The enables settle about two phase steps after ck3, which leaves two steps of setup to ph0. The same run then gave a 500 ps period with a 250 ps mean high time.
