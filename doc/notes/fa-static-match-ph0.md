# Path B misses phase 0 at ss with doubled wire loads

At ss with 0.30 fF path B never fired, and the output stayed low. B's match then came from pass-gate XORs and a NOR3. The path from ck3 through the count and the match took 4.1 steps, so the match reached the gate of phase 0 only 0.4 step before phase 0 rose and closed the gate's enable latch. Phase 0 is the first phase after ck3 to take the match directly, because the gates of phases 4 to 7 take the value held at ck3.

The fix is the static match of the note on charge sharing (`fa_match_static`, an AOI22 for each bit, a NAND3 and an inverter). The match now rises as the NAND3 falls through its 3-fin NMOS stack, which is faster than the three-high PMOS stack that raised the NOR3.

The runs were made with `signoff sim` at ss with 0.30 fF on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
