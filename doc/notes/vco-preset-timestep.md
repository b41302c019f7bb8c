# Preset deck stops at ff with doubled wire loads

The vco bench at ff with every local net at 0.30 fF stopped in its first deck, the pump's preset into the filter, at 41 ps with "timestep too small, trouble with node bias_en", while the supply ramp (0 to 0.735 V in 100 ps) was still rising. The same deck runs through at ff with 0.15 fF and at tt and ss with both loads. Every node voltage in the log was below 1e-49 V at the stop, and the last step was 5e-22 s, so Newton iteration failed at every step size early in the ramp. bias_en is the first node after the ramped source, and ngspice names that node in most of the collapses of the loop decks too, so the name says little about the cause.

The supply ramp and the logic drivers that rise with it now have a PWL corner every picosecond through the 100 ps ramp, as the loop decks have through their start. The breakpoints hold ngspice to steps well below a picosecond there. A copy of the preset run at ff with 0.30 fF then ran through in 15 s of CPU and settled at 0.3361 V, and the same copy with the old single ramp stopped again at 41 ps. The ramp's corners add about 400 points to a run of about 2600. The whole vco bench at ff with 0.30 fF then ran through, with fmin 1.861 GHz, fmax 8.045 GHz, a least overlap of 19.2 % (bands 13 and 14), Kvco 2.80 GHz/V at 4 GHz and vset at 0.3361 V.

Seen in the vco bench at ff with `--at wire_cap=0.3e-15` and in copies of its preset run.
