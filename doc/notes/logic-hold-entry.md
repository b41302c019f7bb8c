# Late hold after a loss of reference in LOCKED

The relock after a 1 µs loss of reference missed 200 ns at ss and ff for N = 8. The logic bench's cases ref_loss_returns_ss_n8, ref_loss_returns_ff_n8 and ref_loss_returns_ff_n8_reversed (RTL in Icarus around the model on the committed plants, sixteen losses each with the reference returning a sixteenth of a VCO phase step later every time) gave 220 to 256 ns at ss, every return over 200 ns, and 108 to 2140 ns at ff with 7 of 16 returns over 200 ns for either sign of the filter's leakage. ref_loss_locked (tt, N = 12, reference back on its old grid) gave 152 ns.

The reference monitor took its sample through a two-flop synchroniser on falling fb edges and flagged the second unchanged sample. The flag then crossed into ctlclk through two more flops, and the sequencer's registered outputs turned the pump off on the next ctlclk edge. At N = 8 ctlclk runs at 62.5 MHz, so the pump stayed on for about 14 reference periods after the first missing edge. Each fb edge in that time was a lone DN pulse that the guard ended after the guard time, and together they moved vctrl by 10 to 13 mV before the hold, so the VCO was held 0.6 to 0.8 % slow. After the restart the phase error grew by up to 28 ps a cycle, passed the guard time, where the guarded PFD nets no correction, and the monitor then saw a slip and entered HOLD again. The model's relock missed it because it took HOLD at the first ctlclk edge after the unchanged sample.

The monitor now compares the two synchroniser flops and flags a missing edge on the second falling fb edge after it, and its flag turns the pump off at once in the fb domain (pump_en). Two lone DN pulses remain, which move vctrl by about 2 mV. With this change the same cases gave 56 ns at ss for every return and 52 ns at ff, except one return at ff (1860 ns) and two with the leakage reversed (1968 and 1972 ns). In those the first restarted fb edge landed later than the guard time, because it landed late by the divider's own delay plus up to a phase step (note on the first fb edge after a restart). The divider now starts its count on the last phase at or before the release edge, which takes that delay off, and the model follows it. With both changes the three cases gave 52 to 56 ns at ss and at most 52 ns at ff for either sign of the leakage, and ref_loss_locked 52 ns.
