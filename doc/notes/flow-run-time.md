# Flow run time

The first run of the controller through the flow, with delay-oriented mapping, 45 % core utilisation and a placement density of 0.60, had 7233 cells after synthesis and 8764 instances at routing, 1030 of them TIEHI cells on the unused set or reset pins of the DFFASRHQNx1 flops that carry the reset values. Pin access took 150 s of wall time in global routing, and the detailed router's first iteration had reached 80 % with 1157 violations after 8 min 51 s. The router alone had then used 24 CPU-minutes on two threads, against an aim of 10 CPU-minutes for the whole flow, so the run was stopped.

Most of the cells belong to the pump table: 720 flops with reset values, a write enable on each, and two 144-to-1 read multiplexers five bits wide (the APB read and the look-up for the sequencer). The RTL goes through synthesis and meets timing with room, so it was left as it is. The flow now maps for area (6402 cells after synthesis), places at 35 % and a density of 0.50, and places without the timing-driven and routability-driven passes, which the slack and the low routing demand (13 % of the global routing resources) do not need.

That did not bring the router down. In the bench run of 21 December 2026 the steps up to global routing took 13 CPU-minutes, 6.3 of them in the global routing step, whose pin access alone took 148 s of wall time on two threads. The detailed router's pin access took 5.1 CPU-minutes, and its first iteration 20.5 CPU-minutes (10.5 minutes of wall time) with 2279 violations left, most of them end-of-line keep-out on M2, and 79188 vias for 39.9 mm of wire in a core about 50 µm square. The next four iterations took 24.0, 14.4, 6.8 and 0.7 CPU-minutes and left 274, 173, 14 and 0 violations. The router took 66.3 CPU-minutes in all, and the whole bench 86.7 CPU-minutes and 48.0 minutes of wall time. An earlier bench run with a limit of 45 minutes was stopped by hand in the router's second iteration, after 27 minutes of wall time, because it could not have finished within that limit, so the bench's limit is now 100 minutes, and the cost stays open with the CI budget. The cells that would bring it nearer the aim are in the RTL's pump table: one read port in place of two would drop one of the multiplexers, and a table without reset values, loaded by software, would drop the 1030 tie cells. Neither was tried here.
