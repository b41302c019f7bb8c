* Loop filter

.subckt lpf vctrl vss
R1 vctrl mid {17.5k*res_scale}
C1 mid vss {5p*cap_scale}
C2 vctrl vss {0.17p*cap_scale}  $ C1/C2 near 30 for the phase margin optimum
Cw1 mid vss {wire_cap}
.ends
