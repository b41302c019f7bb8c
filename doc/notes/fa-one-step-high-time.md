# Path B at a high time of one step

With H = 1 (FREQ 17, Dmode 7, path A walking one phase a period) at ss with 0.15 fF, path B missed its edge when it fell on phase 0 with A on phase 7, first with the commit 7 steps ahead of A and again with it a whole VCO cycle (8 steps) ahead. At ss with 0.30 fF B also missed phases 0 and 1.

Phase 0 is the first phase after ck3, so its match is made from the counter's next value in the cycle before and held by a latch that closes on ck3, 3.2 steps before phase 0 rises at ss. B's target is latched at the commit. With H = 1 the commit comes 9 steps before B, and at ss the new target reached the held match only as ck3 closed the latch (the match at 0.51 V of 0.665 V).

The fix forces B's match while B owes an edge and the chosen high time is one step (`one`, latched with B's target). B then fires on the first rise of its phase after the force starts, a VCO cycle after the commit, because that phase last rose one step after the commit. The force first started from the owed flag (`gob`), which rises 4.5 steps after the commit at ss, too late for the same latch. It now starts with kc (`kcgob`, kc or the owed flag). It first also ended with the owed flag, which falls 3.5 steps after B's edge, and at tt the forced match was still high as the next ck3 closed the phase 0 latch, so B fired again a cycle later (an 8.9-step high pulse). It now ends with B's own clock (`ktb`).

The runs were made with `signoff sim` at tt and at ss with 0.15 and 0.30 fF on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic. The version that starts the force with kc has been run only in the duty and switching benches of this release.
