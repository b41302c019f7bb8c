# Loop bench run time with junction capacitance

With junction capacitance on every device, the first run of the reworked loop bench at tt took 21.2 CPU-minutes and 17.4 minutes of wall time with two workers, against 15 of each. Its transistor run held 14 reference cycles at 3 ps steps and took 10.4 minutes alone, and it can only start once the settling run (4.6 minutes) has given its offset. Once the ring runs, a transistor deck takes its largest step almost everywhere (about 340 points a nanosecond at 3 ps), but each deck spends about 2000 points, or 70 to 85 s, in the first 0.45 ns while the nodes that `uic` leaves at zero settle.

Three changes were made:
- The transistor run holds ten reference cycles, three before the 55 ps step and seven after it.
- The transistor decks take 4 ps steps first (62 a ring cycle at 4 GHz). The start probes take the same step, so the step's effect on the ring frequency is in the probes too.
- One probe from the searched voltage and the oscillator fit's gain set the start voltage, where two probes 16 mV apart did before, so one deck start fewer is paid.

A settling run at 10 ps steps was also tried, to halve its cost. It stopped at 17.7 ns on a collapsed time step at a reference edge, so the settling run keeps 5 ps.

With the first two changes the bench took 17.4 CPU-minutes and 13.8 minutes of wall time at tt, with the transistor run at 6.5 minutes and the two start probes at 2.6. With all three it took 13.1 CPU-minutes and 10.8 minutes of wall time, and on the redesigned VCO 15.1 and 12.8 at tt and 16.8 and 13.9 at ff, where the transistor decks start at 3 ps (two workers, `signoff sim signoff/peafly.toml loop --corner CORNER`). Both are still just over the 15 CPU-minutes, and the starts of the three transistor decks (about 3 minutes) are what is left to cut.

Note that the settling run's length follows the preset's frequency offset. On the first VCO, band 15 gave 4 GHz at ss only 44 mV below vset (5.7 % off at vset), the model's settling time was 525 ns, and the bench took 18.8 CPU-minutes and 16.3 minutes of wall time. On the redesigned VCO the offset at ss is 1.2 %, the settling run lasts 378 ns, and the bench took 17.3 CPU-minutes and 14.7 minutes of wall time.

Seen in the loop bench at tt, ss and ff.
