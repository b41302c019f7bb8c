# VCO top-band overlap at ff

With a 16-fin header and a 4-fin keeper, bands 14 and 15 overlapped by only 1 % at ff (band 14 reached 7.87 GHz, band 15 started at 7.85 GHz), while tt gave 25 % and ss 33 %. It was seen in a sweep of all sixteen bands at ff with the first full-range sizes (band capacitors of 3, 6, 12 and 24 fins at l=200n).

The binary band capacitors make the step between codes largest at the top, where the fixed node capacitance is smallest, and the switched capacitance weighs most at ff, so the band 14 to 15 step came to 1.30x against a band span of 1.26x. The keeper was weakened against the ring (3 fins beside 4-fin stage inverters, now 21 beside 32) so that the header tunes each band further (band 15 spans 1.37x at ff), and the capacitor gates were shortened to l=190n. Band 14 and 15 then overlap by 27 % at ff in a sweep of bands 0, 10, 14 and 15 with the header at l=40n, and band 0 still reaches 1.56 GHz.
