# Guard delay too long

With 100 kΩ and 2 fF in the guard timer, a lone UP pulse lasted 260 ps at tt and 355 ps at ss, against the 250 ps allowed. About 120 ps of it is the gates and the slow RC edge into the next inverter, not the RC itself. The resistor is now 35 kΩ, which gives 108 ps at ff, 149 ps at tt and 207 ps at ss.

Seen in the PFD run of the cp bench at tt and ss.
