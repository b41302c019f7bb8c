# First commit lost at ss with doubled wire loads

At ss with 0.30 fF the commit path missed the first commit after the release, and the commit and every later edge were lost. At that time the commit's cycle match was registered, by a flop on ck3 that took the counter's next value compared with the commit target.

The reset released the counter about 5 steps after ck3, and the compare settled only 1.25 steps before the next ck3 edge. The flop did not take it in time.

The fix came in two steps. First, path A's reset target moved one VCO cycle later. It is now cycle 3, phase 0, and the commit's reset target is cycle 2, phase 1, so A's first edge comes 32 steps after the start of the VCO cycle whose ck3 edge ends the reset (`FIRST_TARGET` in the cycle model) and its commit 25 steps after it. The count released with the reset then has a whole cycle more before the commit's match needs it. Second, the commit path no longer uses a registered match (note on the registered cycle match).

The runs were made with `signoff sim` at ss with 0.30 fF on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
