# Duty draw released on the synchroniser's edge

The first duty run at ss with the new adder datapath stopped on its eighth draw: no output rise lay within the window of the cycle model's A edge at 2.403 ns. Every output period of that draw was right, but each came one VCO cycle (8.2 steps) before the model's. The release at 1.0 ns fell 0.58 steps after a rising edge of ph3 in that draw. The cycle model takes a release after ph3 to be sampled at the next ck3 edge, but ck3 rises after ph3 by the clock driver's delay, so the synchroniser still caught the release at that edge. The other seven draws released at other phases and ran through.

The bench now places the release 4 phase steps after the first ph3 rise that puts it at or after 1.0 ns, in the middle of the cycle and away from the edge. The ph3 edge is taken from the draw's own run of the VCO alone, which starts from the same supply ramp. In the failed draw that run's ph0 edges lay 15 ps (half a step) before the full run's, which the 4-step margin covers. The release moves later by up to one VCO cycle (0.25 ns), and the stop time with it.

Run: `signoff sim signoff/peafly.toml duty --corner ss`, seed 8.

## With the VCO's unit devices

The CI check of 21 December 2026 (commit d5249d4) stopped the duty bench at ss the same way, on seed 7: the VCO run alone put ph3 3.8 steps before the full run's, so the release fell 0.5 steps after ph3 in the full run and was taken one cycle before the model's edge. The start of the ring in the two decks differs by more with the ring drawn as units, and a margin of 4 steps cannot cover every draw.

The bench now reads the synchroniser's first flop (`xfa.rs1`) in the run and gives the cycle model the ph3 edge that took the release, so the model follows the circuit's own capture. The loads are still placed from the planned release, and every load is spaced 32 steps from the next, so each Dmode keeps its two periods whichever edge took the release. With this change the duty bench at ss ran all eight draws (seed 7 was taken 0.2 steps after its ph3 edge) and gave 8 samples.

Runs: the CI check's duty bench at ss, and `signoff sim signoff/peafly.toml duty --corner ss` on the change.
