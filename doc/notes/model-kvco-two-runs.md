# Kvco at lock read across two oscillator runs

The model took Kvco at each lock voltage as the slope of a monotone interpolant through the points of a band's curve. Those points came from three VCO transients: every band at vset, the window's ends, and a pair 12 mV either side of a first estimate of the lock voltage. Each point was counted from 0.15 to 1.1 ns after its step. After a band change the frequency is still 1 % off 0.15 ns later and 0.03 % off after 0.9 ns, and after a 12 mV step it is 0.2 % off at first, so points of runs with other histories differ by up to 0.3 %. The first estimate also missed the final lock voltage by up to 41 mV at ff, so the lock voltage often lay between points of two runs, where 0.3 % of the frequency is a large share of the slope. At ff, N = 11, the model's Kvco was 2.48 GHz/V against 1.89 GHz/V measured in one run, and the pump table, made from these plants, gave that entry too small a code.

A check run now measures Kvco 6 mV either side of each final lock voltage in one transient, each point held until it has settled, and the bench prints the largest difference as `kvco_lock_error_pct` (row kvco_at_lock, at most 5 %). On the old plant measurement (model bench at ff, 23 December 2026) it gave +31.4 % at ff (N = 11), +55.2 % at ff with R and C at 1.2 (N = 9) and −10.1 % at ff, 125 °C and 0.665 V (N = 9), With R and C at 1.2 the model's Kvco was 10 % or more high at seven of the nine ratios, and the bandwidth read 8.04 to 13.37 MHz.

The fix is in the measurement. After the pair, a lock run measures three points 12 mV apart about each refined estimate, in one transient, each point counted over 0.6 ns after 1.2 ns from a band change or 0.7 ns from a 12 mV step. Points of other runs within 24 mV of a lock point are left out of the curve, and at each lock point the curve takes the slope of the parabola through it and its two nearest lock points, so that the slope about lock comes from the lock run alone. A lock voltage that still falls outside its band's lock points is measured again once about the voltage that the plant then gives. A first version that kept the monotone interpolant's own slopes at the lock points was still 5.7 % off at tt, N = 10, because the outer lock point's slope took the long chord to the window's end.

On the plants of the new measurement (model bench at ff, 23 December 2026) the old pump table gives 6.48 MHz at ff with R and C at 1.2 and 7.52 MHz at ff, both at N = 11: the miss that the wrong Kvco had hidden. With the lock points counted over 0.6 ns, a frequency taken from one phase's first and last edge still left the model 4.7 % from the check at ff, N = 9, because a single edge's timing error is a large share of a 12 mV step. The period is now the mean over the phases that have two edges in the count, which kept every difference within 2.2 % in the model bench runs at tt, ss, ff and the two ff crossings.

The plants were measured again at tt, ss and ff and at the four crossings of the specification's ranges, and `scripts/pump_table.py` now sizes each code over all seven. The table then gives 8.78 to 11.19 MHz and a phase margin of at least 60.2° over the seven plants (model, 23 December 2026), and the model bench gives 9.04 to 10.21 MHz at ff with R and C at 1.2 and 9.54 to 10.61 MHz at ff, 125 °C and 0.665 V.
