# Path B misses a held phase at H = 1

With H = 1 (FREQ 17, Dmode 7) at ss with 0.15 fF, path B missed its edge when it fell on phase 7 with A on phase 6.

B's target is latched at the commit. The enable of a phase from 4 to 7 and B's match must then pass a hold latch (`fa_hold_latch`) that closes as ck3 rises, 2.5 steps before phase 7 rises. With the commit 6 steps ahead of A, the new target had to pass the select and the match within that time. The match reached only about 0.6 V as the hold latch closed, so B missed the edge.

Two changes give the path more time. The commit came 7 steps before A (`COMMIT_LEAD` in the cycle model), and it was later moved to a whole VCO cycle, 8 steps, before A (note on path B at a high time of one step). B's target latches open on the commit path's merge driver output (`kcm`), one buffer stage ahead of `kc`.

The runs were made with `signoff sim` at ss with 0.15 fF on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
