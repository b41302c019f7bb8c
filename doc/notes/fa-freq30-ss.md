# One wrong period after FREQ 30 to 16 at ss

In the switching bench at ss (nominal devices, final netlist), the load from FREQ 30 to 16, which arrived 10 steps after an output rise, gave the periods 30, 30, 24.1 and then 16 steps. The 24-step period had a high time of 15.8 steps, close to the old high time of 15, so B seems to have used the old high time while A already ran a shortened period. The bench reports it as a load whose new period never holds (cycles = 99). The same load settled in 1 cycle at tt, on the netlist before the last changes to the commit path.

The cause is not known yet. The next step is to probe the commit and the write of the FREQ words in that run, as was done for the Dmode loads.
