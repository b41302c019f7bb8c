# Preset deck stops at ff with doubled wire loads

The vco bench at ff with every local net at 0.30 fF stopped in its first deck, the pump's preset into the filter, at 41 ps with "timestep too small, trouble with node bias_en", while the supply ramp (0 to 0.735 V in 100 ps) was still rising. The same deck runs through at ff with 0.15 fF and at tt and ss with both loads, and the cp bench's own idle deck ran through at ff with 0.30 fF. Every node voltage in the log was below 1e-49 V at the stop, so the solution collapsed at the start of the ramp and no vco figure was made at that corner and load.

The cause has not been found, and no fix was tried in these runs. bias_en is the first node after the ramped source, and ngspice names that node in most of the collapses of the loop decks too, so the name may say nothing. Possible fixes for the bench are the 10 ns supply ramp and 200 ps largest step of the cp bench's idle deck (the preset deck ramps in 100 ps and allows 400 ps steps), a PWL corner every picosecond through the ramp as in the loop decks, or a repeat at a smaller maximum step when the log shows a collapsed step. Until one is made, the VCO's range and overlap at ff and 0.30 fF are unmeasured.

Seen in the vco bench at ff with `--at wire_cap=0.3e-15` (run vco.ff.w030 of doc/margins.md).
