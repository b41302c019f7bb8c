# Duty bench start state on the new write path

The duty bench on this release's adder stopped at tt, ss and ff on its first draw, with no output rise near the cycle model's first A edge (2.30 ns at tt, 2.31 ns at ss). At tt the output's first rise came at 2.90 ns, about two VCO cycles after the model's edge, and every period after it was right.

The reset synchroniser's flops are static flops whose output is the inverted slave node. The deck sets their outputs (`xfa.rs1`, `xfa.rs2`) to 0 V but not their internal nodes, which start at 0 V, so the outputs rose at once and the adder ran out of reset for its first two ck3 edges. From the start state it took a commit there and then owed edges of paths A and B, which fire on targets that had not been reset, so the reset only loaded the targets (once nothing was owed) after the release at about 1 ns. The first commit after the release then came on a stale target. The switching bench, whose first release comes later, gave its loads as the cycle model does at ss.

The fix for the next run of the bench is to set the internal nodes of the reset synchroniser's flops, and of the sampler, ack, decision and armed flops, with their outputs (master node `m` at 0 V, its complement `mb` and the slave node `s` at vdd for an output of 0), as the bench already does for the commit toggle and the owed-edge flops. It was found at the end of the work on this release and has not been run, so the duty rows stay open.

Runs: `signoff sim signoff/peafly.toml duty --corner tt` (and ss, ff) on this release, the first draw's waveforms of out, ack, `xfa.rs1` and the phases.
