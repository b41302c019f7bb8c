# Stale path B target after a release

At tt, in a run that entered reset at FREQ 64 and then released it, path B fired once before the first commit after the release. The output gave a high time of 13.9 steps and a period of 22 steps, where FREQ 16, Dmode 0 was due.

B's target latches are not reset. The target latched before the reset matched the restarted counter, so B fired on it.

A flop (`armed`) now gates path B after a release. The reset clears it, and the first commit sets it on `kc`. In reset, B's run enable follows its owed-edge flag (`gob`) instead, so B fires only the edge it owes from the last commit and then rests.

The runs were made with `signoff sim` at tt on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
