# Path B's owed-edge flag out of step

Path B's owed-edge flag was first the XOR of two free-running toggles. One toggled at each commit and the other at each B edge. During the runs of the held-phase case at ss with 0.15 fF (note on path B missing a held phase at H = 1), B missed one edge. The two toggles then stayed out of step for good, so at the next reset B fired a stale target 64 steps after its last edge and the clock did not rest low.

A parity of two toggles keeps a missed edge until another is missed. B's flop now takes the commit toggle's value at each B edge instead of toggling (`tbq` follows `tcq`), and the flag (`gob`) is the XOR of the two. Every B edge therefore clears the flag, whatever came before. Path A's flag (`goa`) is made the same way from `tcq` and its own flop (`tag`).

The runs were made with `signoff sim` at ss with 0.15 fF on a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and the step figures are from the schematic.
