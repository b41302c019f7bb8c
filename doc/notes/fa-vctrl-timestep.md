# Timestep collapse on vctrl at ff with a 3 ps step

The switching bench at ff stopped at 14.6 ns in run `dmode` with "timestep too small, trouble with node vctrl", about 0.9 ns after the second rstb release and well after the last breakpoint of any source. The same load runs had gone through at 2 ps, and every duty run at 3 ps went through at all three corners.

The benches drive vctrl from a DC source through 200 ohm, so the node first looked too stiff for a 3 ps step. Putting the loop filter's shunt capacitor (0.17 pF) on vctrl did not help, and the run stopped again at 14.66 ns. The cause has not been found. The switching bench now runs at 2 ps, which its quarter-step tolerance does not need but which has never failed, and the duty bench stays at 3 ps.
