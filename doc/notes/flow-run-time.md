# Flow run time

The first run of the controller through the flow, with delay-oriented mapping, 45 % core utilisation and a placement density of 0.60, had 7233 cells after synthesis and 8764 instances at routing, 1030 of them TIEHI cells on the unused set or reset pins of the DFFASRHQNx1 flops that carried the reset values. It was stopped in the detailed router's first iteration. Mapping for area (6402 cells), 35 % utilisation, a density of 0.50 and placement without its timing-driven and routability-driven passes then routed cleanly, but the CI check of 21 December 2026 still took 68 CPU-minutes and 38 minutes of wall time on two threads, and a bench run the same day 86.7 CPU-minutes and 48.0 minutes. The detailed router took 66 of those 87 CPU-minutes: its own pin access 5.1, and five iterations of 20.5, 24.0, 14.4, 6.8 and 0.7 CPU-minutes that left 2279, 274, 173, 14 and 0 violations, most of them end-of-line keep-out on M2.

## Attempt 1: one read port and a synchronously loaded table

The pump table now has one read port, which the APB read of an ICP word takes in its setup cycle and the sequencer's look-up takes otherwise, and its 720 flops load their reset values synchronously while the bus reset is held. Synthesis gives 5744 cells in place of 6402, with the table in plain DFFHQx4 flops, and the floorplan adds 328 tie cells in place of 1047. The steps up to the clock trees took 5.3 CPU-minutes, the global routing step 5.9 (4.9 of them in pin access), and the detailed router's pin access another 5.9. Its first iteration took 16.5 CPU-minutes (8.7 minutes of wall time) and left 1308 violations, again mostly end-of-line keep-out on M2, so the run was stopped in the second iteration. A smaller table alone does not bring the router near the aim.

Other forms of the same RTL were synthesised and not kept: the reset folded into the load enable and two shared data words (6145 cells), a one-hot AND-OR read (5781 to 5864), each table word in a kept module of its own (6186), and the table on DFFHQNx1 flops (5965).

## Attempt 2: padded cells and one pin access

Every cell is padded by two sites on each side in global placement and one in detailed placement, at 30 % utilisation and a density of 0.55, and the detailed router reuses the access points that the global routing step has already found (`-no_pin_access`). Pin access in the global routing step fell from 293 to 36 CPU-seconds, and the whole step from 5.9 to 1.7 CPU-minutes, and the router's own pin access is gone. The router's first iteration still took 14.5 CPU-minutes and left 1115 violations, so the run was stopped in its second iteration.

## Attempt 3: routing on M2 to M5

With the routing layers limited to M2 to M5 on top of attempt 2 (5710 cells after synthesis), the router's four iterations took 17.2, 20.0, 7.7 and 1.7 CPU-minutes and left 1391, 152, 63 and 0 violations, so the fewer layers did not shorten them. The bench (`signoff sim signoff/peafly.toml flow --corner tt`, commit fa3dff8, two threads, with the machine's other cores busy) met all five rows, with 0.470 and 0.814 ns of setup slack and 0.063 and 0.017 ns of hold slack at the slow and fast corners, and 7244 cells after routing.

| Step | CPU (s) | Wall (s) |
|---|---|---|
| synth | 33 | 34 |
| floorplan | 62 | 65 |
| place | 131 | 117 |
| cts | 178 | 121 |
| route (global 129 s CPU, detailed 2847 s CPU) | 2991 | 1596 |
| finish | 72 | 63 |
| bench | 3467 | 1997 |

The bench took 57.8 CPU-minutes and 33.3 minutes of wall time, against 86.7 and 48.0 in the bench run before these changes and against the aim of 10 to 15 CPU-minutes. Every step but the detailed router now takes about 10 CPU-minutes together. The router's first iteration routes the whole design and costs 14.5 to 17.2 CPU-minutes whatever the padding, density and layers tried here, and its second costs as much, so the aim is out of reach while the design has about 7000 instances at routing. The pump table is still most of them (5710 cells after synthesis against 1864 with the table as constants), because asap7 has no flop with an enable and every table bit needs a multiplexer in front of its flop. Clock gating of each table word would remove those multiplexers, but the platform marks its ICG cells as not to be used, and it was not tried.

The layout fault (the fb period written in ns) runs the same flow at the same cost. Its one run on this configuration took 63.5 CPU-minutes and 36.4 minutes of wall time, because timing repair gave up on the 15 fb endpoints at once and the router needed six iterations in place of four. CI's flow rows therefore cost about 120 CPU-minutes with the fault, against the 10 planned for the flow.
