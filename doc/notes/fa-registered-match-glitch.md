# Registered cycle match and a passing target

Path A's cycle match was first registered by a flop on ck3 from the count plus one compared with A's target. With A on phase 0 at ss, A's target changes about 4 steps after A's edge, which is at the ck3 edge. The flop can then take a passing target value that matches the count and fire A spuriously.

A spurious pulse in the FREQ 17, Dmode 7 walk at ss with 0.15 fF (a period of 9 steps) was first read as this hazard. It was later traced to the slow count (note on the count bits at ss). The registered match was removed for the hazard it carries, not for a failure observed once the count was buffered.

Path A now has no cycle match, and each commit arms it (`goa`, from the commit toggle `tcq` and A's own flop `tag`), and A fires on the next rise of its phase, 7 steps after the commit. The commit path's match is made in static gates (`fa_match_static`), and its enables are held off while `kc` is high (`runc`), when its target changes.

The runs used `signoff sim` at ss with 0.15 fF and a short development deck of the adder and its output buffer, driven by ideal 4 GHz phase sources (pulse sources through 100 Ω with 12 ps edges). The deck is not kept in the project. Steps are phase steps of 31.25 ps, and step figures are from the schematic.
