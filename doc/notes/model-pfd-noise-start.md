# PFD noise deck starts out of idle

The model bench at ss with every local net at 0.30 fF stopped in its jitter estimate with "PFD dn: 0 rising and 1 falling edges", after the bandwidth, phase margin and relock had been computed, so it printed none of its figures. The deck that failed is the PFD in lock (run `pfd`), where ref and fb rise together at 0.4 ns into the pump held at the lock voltage.

The deck starts from a DC solution with `.nodeset` at the idle state. At 0.15 fF the DC solution was the symmetric one (UP and DN both at 0.39 V), which resolved to idle at 0.2 ns, well before the inputs rose. At 0.30 fF the lock voltage of the measured plant was 0.3186 V instead of 0.3232 V, and the DC solution had DN at vdd and fu low. That state never passes through idle, so DN has no rising edge after 0.4 ns and the measure stops. The wire load itself does not enter the DC solution, and the start depended on the few millivolts of the held control voltage.

The deck has not been changed here. The PFD in this deck needs a defined start, for example `.ic` on its latches at the idle state with `uic`, or a pulse on guard before 0.4 ns that clears both outputs, and the measure should then require exactly one rising edge of each output after the inputs. Until then the jitter at ss and 0.30 fF is unmeasured.

Seen in the model bench at ss with `--at wire_cap=0.3e-15` (run model.ss.w030 of doc/margins.md), in the waveforms of its `pfd` deck and of the same deck at 0.15 fF.
