# Loop decks from a saved start state

The loop bench's three transistor decks (the two start probes and the ten-cycle run) each began with the ring's start from `uic`, with a PWL corner every picosecond on the restart source through the first 0.45 ns (see the note on time step collapse). At tt that start took about 2000 of the 2790 points of the first probe and 60 to 90 s of CPU in every deck, so the three starts cost about 3.5 minutes of a 20-minute bench.

A start from a DC operating point with the `.ic` nodes held was tried first, without `uic` and without the corners. ngspice spent 102 s of CPU in gmin and source stepping and stopped with "Transient op failed, timestep too small" on the tt probe deck, as the note on the transistor run's start found for the whole loop before.

The ring's start now runs once, in a deck of its own (`start`) that is the probe deck up to 0.45 ns, with restart asserted, the pump disabled and the reference low. It writes every node voltage at its last point to an ASCII raw file, and the probes and the transistor run start from those voltages with `uic`, with vctrl and C1 set from their own start voltage and every source 0.45 ns earlier than before. ngspice takes no initial condition on the devices' internal drain and thermal nodes (it warns and ignores them), so those are left out of the state. Note that the divider is held by restart in the saved state, so its dynamic nodes are restored from the held level and no count is lost.

At tt the probe from the state took 804 points and 31 s, against 2790 points and 88 s from the corners, and it ran through with no collapsed step and no corners. The start probes then gave 2.9998 GHz at the start voltage (2.9998 GHz before) with a start kick of 1.2 mV (0.8 mV before).

A settling run at 10 ps steps, to halve its cost, ran through at tt in 153 s against 250 s at 5 ps, but its settled offset moved from 9.8 to 12.4 ps and its locked edges from 18 to 23, so the settling run keeps 5 ps.

In the loop bench at tt the three transistor decks then took 804, 1346 and 11464 points, against 2790, 3324 and 13437 from the corners, and the start deck about 2000 points (63 s). That is a fifth fewer points in the transistor decks, or about 160 s of CPU at tt at the first run's 40 ms a point. The figures held: 18 locked cycles, count errors 0, agreement 10.7 % (11.2 % before) and spur -67.4 dBc (-66.9 dBc before). The bench's CPU time moved little (1187 s against 1220 s, one worker), because the machine carried six to seven other runs during the second run and the same fit deck took 54 s there against 38 s in the first.

At ss and ff the bench held 22 and 24 locked cycles with no count error, agreement 13.4 and 14.3 % and spurs of -61.3 and -67.6 dBc. It took 1383 and 1369 s of CPU with one worker on the same loaded machine, where its settling runs alone took 483 and 356 s and its transistor runs 508 and 601 s. Those two runs follow one another, because the transistor run starts at the settling run's offset, and both take their largest step almost everywhere, so together they set a floor of 14 to 17 CPU-minutes on this machine, and as much wall time whatever the number of workers.

Seen in copies of the loop bench's decks at tt and in the loop bench at tt, ss and ff (`signoff sim signoff/peafly.toml loop --corner CORNER`, one worker), before the divider was mended.
