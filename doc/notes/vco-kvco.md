# VCO gain at mid-span

The tuning curve is S-shaped: the header is in triode at the bottom of the window, so the ring supply sits near vdd and f barely moves, and it is below threshold at the top, where the keeper carries the ring. With a 12-fin header at l=20n the gain at the mid-span voltage was 1.8 to 1.9 times the band's average gain, so the band nearest 4 GHz showed 3.9 GHz/V at ff and 4.8 GHz/V at tt (vco bench at tt, and a 7-point sweep of bands 10, 14 and 15 at ff).

The header gate was lengthened to l=40n, which keeps it in saturation lower in the window and cut the ratio to about 1.55. The gain of the band nearest 4 GHz at vset is still 4.5 to 4.7 GHz/V in the vco bench at tt, ss and ff, more than twice the 2 GHz/V of the reference spur budget. It cannot come down by narrowing each band, because the binary band capacitors already need a span of about 1.35x at ff to keep 25 % overlap between bands 14 and 15, so the loop must use the measured gain and the spur must be checked in the loop bench.
