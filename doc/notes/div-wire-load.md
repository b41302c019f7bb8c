# Divider count at doubled wire loads

With every local net at 0.30 fF the divider miscounted at the highest VCO frequency of each corner: count_errors was 3 at tt (6.25 GHz), 4 at ss (4.54 GHz) and 1 at ff (8.16 GHz), and 0 at 0.15 fF. At tt the first fb edge after each release at N = 8, 12 and 16 came one VCO period late, and at ss one restart also came 31.6 ps early against a phase step of 31.2 ps (note on the restart at doubled wire loads).

The count path was timed node by node in the bench's own decks at N = 8 and 16 with the counter and terminal nodes probed. At tt and 0.30 fF the step from count 8 to 7 ripples through all four stages: bit 0 changes 57 ps after the rising edge of the selected clock and bit 3 118 ps after it, and h2 rises at 135 ps. The terminal flop's first stage (tx) can only fall while cclkb is high and must have fallen before cclkb falls, 177 ps after the edge. Its pull-down was four series one-fin devices with h2 third from the top, so tx needed 68 ps after h2 and fell 27 ps after the capture edge. termb then fell only 4 ps before the go flop's clock edge, too late to charge gx, so go removed an edge one cycle late (N + 1). At 0.15 fF the same path closed with 18 ps to spare. At ss and 0.30 fF bit 0 took 80 ps, bit 3 164 ps, and tx 113 ps after h2. The step from 0 to 15 at N = 16 has the same four-stage ripple, into a six-device stack of its own.

The terminal flop was restacked and the ripple made stronger.

| Change | Reason |
|---|---|
| cclkb device on top of the tx pull-down, h2 and bit 3 directly below it, every device two fins | the late input finds the nodes below it discharged, and the clock device keeps them off tx while cclkb is low (note on the terminal flop's charge sharing) |
| N = 16 branch (bits 3, 2, 1 and n4) at three fins | six devices in series |
| tx pull-up on the go device at two fins, h1 and h2 next to tx | tx must rise before the next capture edge after go falls |
| ripple outputs ro0 to ro3 on three-fin PMOS | each rising output clocks the next stage and drives the terminal gates |
| go inverter and the go flop's input PMOS at two fins | termb must charge gx in the half cycle before the go flop samples |

Probed at 0.30 fF after the change, the slack of tx against its capture edge is at least 30 ps at tt, 39 ps at ss and 28 ps at ff, where the VCO period is 160, 220 and 123 ps. The slack of tx rising after go falls is at least 25, 40 and 18 ps, and that of gx against the go flop's edge at least 29, 29 and 28 ps.

A first version with only the restacked tx pull-down still missed N = 16 at tt and 0.30 fF (count_errors 1), where tx fell 15 ps before its capture edge and termb reached the go flop too late. The three-fin N = 16 branch and ripple outputs gave 35 ps there.

The div bench, at the corner's highest VCO frequency for the count and at 4 GHz for the restart:

| Corner, wire load | count_errors | Restart, worst (ps) | Phase step (ps) | Fixed delay to fb (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt, 0.15 fF | 0 | 20.0 | 31.3 | 65.3 | 184 |
| tt, 0.30 fF | 0 | 23.3 | 31.3 | 80.3 | 144 |
| ss, 0.15 fF | 0 | 19.9 | 31.3 | 90.5 | 207 |
| ss, 0.30 fF | 0 | −15.0 | 31.2 | 115.4 | 200 |
| ff, 0.15 fF | 0 | 22.7 | 31.3 | 48.7 | 241 |
| ff, 0.30 fF | 0 | 26.3 | 31.3 | 57.5 | 200 |

The fixed delay from the clocking phase to fb did not move (65, 90 and 49 ps at 0.15 fF before the change), because the fb flop and its clock path were not changed. The restart's first edge stays within the phase step at every corner and load, with about 5 ps to spare at ff (note on the restart at doubled wire loads). The CPU times were taken on a machine loaded by other runs (note on the bench's CPU budget).

The loop bench at tt on the changed divider gave locked_cycles 18, model_agreement 11.1 % and a reference spur of −67.0 dBc, against 18, 11.2 % and −66.9 dBc in the CI check before the change. Its transistor run counted right and corrected with the right sign, and it took 22 CPU-minutes.

Seen in the div bench at tt, ss and ff at 0.15 fF and with `--at wire_cap=0.3e-15`, in decks of the bench with the divider's nodes probed, and in the loop bench at tt.
