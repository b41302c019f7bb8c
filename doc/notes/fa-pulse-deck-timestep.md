# Timestep failures in decks driven by pulse sources

Adder decks driven by eight PULSE sources through 200 ohm stopped at tt with "timestep too small, trouble with node ph0", each time at the end of a falling corner of the ph0 source (2.1, 2.6 and 6.6 ns in three runs). The phase node had only the adder's input gate on it, about 0.5 fF, so its time constant was about 0.1 ps against steps of 1 ps, and the trapezoidal method failed at the source's breakpoint. The same decks ran through at ss.

The benches drive the adder from the transistor VCO, whose buffers have no breakpoints, and put a wire load on every phase node. No bench run has shown the failure.
