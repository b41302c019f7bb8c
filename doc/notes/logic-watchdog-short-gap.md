# Reference gap in the search missed by the window watchdog

A 1 µs gap in the reference during SEARCH was not seen until after the reference had returned. The gap is shorter than a short window (1.024 µs), so it only stretches the window in progress to about 2 µs, which is still within the watchdog's limit of twice the last window. The stretched window's count then reads twice too high, so the search clears its bit, and without the hold it would go on to a wrong band and end in cal_fail.

The watchdog now also watches bit 4 of the reference counter, which changes every 64 ns. It is synchronised into ctlclk, and 32 ctlclk cycles without a change (125 to 830 ns at vset over the bands and corners) declare the reference lost. After the fix the same case on the measured tt plant entered HOLD 257 ns into the gap, with band 12 and ctlclk at 116 MHz, went back to PRESET when the reference returned, and locked after a new search. Seen in ref_loss_search of the logic bench at tt.
