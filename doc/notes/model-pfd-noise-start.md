# PFD noise deck starts out of idle

The model bench at ss with every local net at 0.30 fF stopped in its jitter estimate with "PFD dn: 0 rising and 1 falling edges", after the bandwidth, phase margin and relock had been computed, so it printed none of its figures. The deck that failed is the PFD in lock (run `pfd`), where ref and fb rise together at 0.4 ns into the pump held at the lock voltage.

The deck started from a DC solution with `.nodeset` at the idle state. At 0.15 fF the DC solution was the symmetric one (UP and DN both at 0.39 V), which resolved to idle at 0.2 ns, well before the inputs rose. At 0.30 fF the lock voltage of the measured plant was 0.3186 V instead of 0.3232 V, and the DC solution had DN at vdd and fu low. That state never passes through idle, so DN has no rising edge after 0.4 ns and the measure stopped. The wire load itself does not enter the DC solution, and the start depended on the few millivolts of the held control voltage.

The latches and their buffers (ru, fu, ra, fa, ux, dx, bothb, gb high, and rst, uw, dw, any, anyd low) are now held at the idle state with `.ic` through the DC solve and released at time zero. Idle is a stable state with both inputs low and the guard off, so the PFD stays there until the inputs rise. The measure now requires each output to stay low from the start to 0.4 ns and then to rise exactly once and fall once, and stops otherwise.

The deck written for ss at 0.30 fF with the pump code of N = 16 (7) and vctrl 0.3186 V started at 0.39 V on both outputs with the nodeset and at 0 V with the hold, and gave UP and DN pulses of 73.5 and 70.6 ps with the hold against 73.4 and 70.5 ps with the nodeset. Seen in the model bench at ss with `--at wire_cap=0.3e-15` (run model.ss.w030 of doc/margins.md), in the waveforms of its `pfd` deck and of the same deck at 0.15 fF.

With the hold, and the adder deck's later stop (note on the adder deck's stop), the model bench at ss with 0.30 fF on the mended divider ran through: UP and DN each gave one pulse after the inputs, the jitter estimate came to 2.48 ps (oscillator 1.06, pump 0.67, PFD 0.63, divider 1.49, R1 1.10, adder 0.85 ps), the bandwidth to 9.24 to 10.38 MHz, the phase margin to 60.5° and the relock to 72 ns, in 716 CPU-s (`PEAFLY_JOBS=1 signoff sim signoff/peafly.toml model --corner ss --at wire_cap=0.3e-15`).
