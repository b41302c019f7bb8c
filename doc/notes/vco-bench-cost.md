# VCO bench cost

The vco bench runs the pump's preset, sixteen band decks and two runs around 4 GHz. Each band deck starts the ring from the supply ramp and holds three control voltages, 4.8 ns in all, and every VCO deck takes its largest step (2.5 ps) almost everywhere: each band deck took 1944 points for its 4.8 ns. The cost therefore follows the simulated time.

The coarse run around 4 GHz measured five control voltages across the window, two of which (the window's ends) the band's own sweep had already measured from the same start, and the sweep also holds vset between them. It now measures only the three voltages inside the window and takes the ends and vset from the sweep, so it runs 4.8 ns instead of 7 ns, and the 4 GHz point is read from six points instead of five.

That removes 2.2 of 88.6 ns, or about 2.5 % of the bench. The sixteen starts from the supply ramp are a rule of the bench, their 1.5 ns is set by band 0 at ss, and a larger step for the slower bands would need a check that no band's frequency moves, which has not been made. At tt the bench gave fmin 1.601 GHz, fmax 6.057 GHz, overlap 39.0 % and Kvco 2.55 GHz/V (2.52 before, because the fine run is placed from six points), and took 517 s of CPU. At ff with 0.30 fF it took 546 s of CPU with one worker on a machine that carried six to seven other runs, where a band deck took 20 to 34 s for the same 1944 points.

Seen in the vco bench at tt, and at ff with `--at wire_cap=0.3e-15`.
