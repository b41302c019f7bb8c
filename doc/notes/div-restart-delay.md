# First fb edge after a restart, against the guard time

The model bench measures the divider's fixed delay from its clocking phase to fb at 49 to 91 ps over the corners. After a restart the counter starts on the first phase to rise after the reference edge, so the first fb edge reaches the PFD one fixed delay plus up to one phase step after its reference edge. In the model's relock runs the first compared error after a 1 µs loss of reference was 71 to 112 ps at ff (N = 8 and 9), where the PFD's guard time is about 112 to 122 ps. The guard did not cut these pulses, and relock took 64 to 68 ns against 200 ns.

The margin to the guard is small at ff. If the guard time falls below the first error, the guard ends the first UP pulse of the return and the loop loses one correction, which slows the relock but does not stop it. The fix is to start the restarted count one fixed delay earlier, for example by choosing the phase one step ahead of the first phase after the reference edge, or to keep the guard above about 150 ps at ff. Neither has been made yet.

Seen in the model bench's relock runs at ff on the redesigned VCO.
