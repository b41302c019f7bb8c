* Eight-phase ring VCO

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt vco vdd vss vctrl b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7
* ring supply
Nkeep vring vss vdd vdd pmos_lvt l=40n nfin=74 asej={aj(74)} adej={aj(74)} psej={pj(74)} pdej={pj(74)}   $ fixed path, about 70 % of the ring current at vset, so the header starves the ring only lightly
Nhead vring vctrl vdd vdd pmos_lvt l=40n nfin=160 asej={aj(160)} adej={aj(160)} psej={pj(160)} pdej={pj(160)}   $ widens a band by 13 to 26 %; a wider header raises Kvco near 4 GHz

* stage inverters
* Ring k is driven by ring k+3, so ring k rises k*T/8 after ring0.
Nsp0 ring0 ring3 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}   $ 2x length for flicker noise; the width sets the top band at ss
Nsn0 ring0 ring3 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp1 ring1 ring4 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn1 ring1 ring4 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp2 ring2 ring5 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn2 ring2 ring5 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp3 ring3 ring6 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn3 ring3 ring6 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp4 ring4 ring7 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn4 ring4 ring7 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp5 ring5 ring0 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn5 ring5 ring0 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp6 ring6 ring1 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn6 ring6 ring1 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsp7 ring7 ring2 vring vdd pmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}
Nsn7 ring7 ring2 vss vss nmos_lvt l=40n nfin=64 asej={aj(64)} adej={aj(64)} psej={pj(64)} pdej={pj(64)}

* latches across complementary nodes
Nlp0 ring0 ring4 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}   $ half the stage drive holds the pair apart without stalling its edges
Nln0 ring0 ring4 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp1 ring1 ring5 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln1 ring1 ring5 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp2 ring2 ring6 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln2 ring2 ring6 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp3 ring3 ring7 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln3 ring3 ring7 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp4 ring4 ring0 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln4 ring4 ring0 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp5 ring5 ring1 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln5 ring5 ring1 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp6 ring6 ring2 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln6 ring6 ring2 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nlp7 ring7 ring3 vring vdd pmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nln7 ring7 ring3 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}

* fixed capacitors
Nfix0 vss ring0 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}   $ holds band 15 near 4.4 GHz at ss and shrinks the top band steps; layout wiring takes its place
Nfix1 vss ring1 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nfix2 vss ring2 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nfix3 vss ring3 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nfix4 vss ring4 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nfix5 vss ring5 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nfix6 vss ring6 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nfix7 vss ring7 vss vss nmos_lvt l=190n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}

* band capacitors, bit 0, off while the bit is high
Nc0r0 b0 ring0 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}   $ super-binary weights (1 : 2.1 : 4.1 : 8.8) even out the steps at the top and across the MSB carry
Nc0r1 b0 ring1 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}
Nc0r2 b0 ring2 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}
Nc0r3 b0 ring3 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}
Nc0r4 b0 ring4 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}
Nc0r5 b0 ring5 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}
Nc0r6 b0 ring6 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}
Nc0r7 b0 ring7 b0 vss nmos_lvt l=190n nfin=36 asej={aj(36)} adej={aj(36)} psej={pj(36)} pdej={pj(36)}

* band capacitors, bit 1
Nc1r0 b1 ring0 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r1 b1 ring1 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r2 b1 ring2 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r3 b1 ring3 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r4 b1 ring4 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r5 b1 ring5 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r6 b1 ring6 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}
Nc1r7 b1 ring7 b1 vss nmos_lvt l=190n nfin=76 asej={aj(76)} adej={aj(76)} psej={pj(76)} pdej={pj(76)}

* band capacitors, bit 2
Nc2r0 b2 ring0 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r1 b2 ring1 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r2 b2 ring2 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r3 b2 ring3 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r4 b2 ring4 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r5 b2 ring5 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r6 b2 ring6 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}
Nc2r7 b2 ring7 b2 vss nmos_lvt l=190n nfin=148 asej={aj(148)} adej={aj(148)} psej={pj(148)} pdej={pj(148)}

* band capacitors, bit 3
Nc3r0 b3 ring0 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}   $ brings band 0 to about 1.85 GHz at ff
Nc3r1 b3 ring1 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}
Nc3r2 b3 ring2 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}
Nc3r3 b3 ring3 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}
Nc3r4 b3 ring4 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}
Nc3r5 b3 ring5 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}
Nc3r6 b3 ring6 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}
Nc3r7 b3 ring7 b3 vss nmos_lvt l=190n nfin=316 asej={aj(316)} adej={aj(316)} psej={pj(316)} pdej={pj(316)}

* output buffers
* ph k and dv k invert ring k+4, so they rise with ring k; every node drives one of each.
Nphp0 ph0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn0 ph0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp0 dv0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn0 dv0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp1 ph1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn1 ph1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp1 dv1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn1 dv1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp2 ph2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn2 ph2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp2 dv2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn2 dv2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp3 ph3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn3 ph3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp3 dv3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn3 dv3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp4 ph4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn4 ph4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp4 dv4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn4 dv4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp5 ph5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn5 ph5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp5 dv5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn5 dv5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp6 ph6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn6 ph6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp6 dv6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn6 dv6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp7 ph7 ring3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn7 ph7 ring3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp7 dv7 ring3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn7 dv7 ring3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* wire loads
Cvring vring vss {wire_cap}
Cring0 ring0 vss {wire_cap}
Cring1 ring1 vss {wire_cap}
Cring2 ring2 vss {wire_cap}
Cring3 ring3 vss {wire_cap}
Cring4 ring4 vss {wire_cap}
Cring5 ring5 vss {wire_cap}
Cring6 ring6 vss {wire_cap}
Cring7 ring7 vss {wire_cap}
.ends vco
