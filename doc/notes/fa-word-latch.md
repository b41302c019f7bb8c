# Word latch writes failed or came late

At ss (pulse phases, FREQ = 16), a load of Dmode 7 gave a high time of 9 phase steps instead of 1, and a later load of FREQ 64 kept the same high time. Bits of the high-time word whose latch node had to rise were not written. The write gate (1 fin) fought a keeper of the same strength, and its source was a pass-gate XOR of the subtractor. The keeper was given three times the minimum length and the write gate 2 fins.

The first duty run with the VCO (tt, nominal) still loaded the wrong Dmode for 5 of the 7 loads: a bit that had to clear settled only after the commit edge, so B used the old bit for one period and the new one after it. The write still went through up to three pass gates from the pins. Every latch is now written from its own 2-fin static inverter, so the write is done within about 20 ps of the write enable.

The word inputs must also be stable before load toggles. The bench changes them 0.25 ns ahead, which leaves the subtractor more than 0.2 ns to settle before the latches can open.
