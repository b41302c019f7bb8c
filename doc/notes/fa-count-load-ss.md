# Count bits slow under their load at ss

At ss with 0.15 fF, in the FREQ 17, Dmode 7 walk, path B fired a second time on its old target one VCO cycle after its edge, which gave a spurious pulse of 8.9 steps.

Each count bit was taken straight from the clocked output stage of its counter flop (`fa_flop`, 1 fin). That stage drove the incrementer and the match gates of all three paths, about 25 fins. Count bit 0 took more than 3.5 phase steps after ck3 to rise, so B's match stayed high into the next cycle and B fired on it again. Path A's match has since been removed (note on the registered cycle match).

Each count bit is now buffered by a 3-fin inverter (`fa_inv3`) that drives the matches and the increment. The counter keeps a flop of its own for each polarity, so `cnt0` to `cnt2` are buffered from `cqb0` to `cqb2`, `cntb0` to `cntb2` from `cq0` to `cq2`, and each flop drives one inverter.

The runs were made with `signoff sim` at ss with 0.15 fF on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
