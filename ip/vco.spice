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
* Every stage and latch device is drawn as units of 8 fins, each with its own threshold
* offset, so that an edge averages many offsets and the phase spacing holds under mismatch.
Nsp0a ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ 64 fins in 8 units; 2x length for flicker noise, the width sets the top band at ss
Nsp0b ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp0c ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp0d ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp0e ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp0f ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp0g ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp0h ring0 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0a ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0b ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0c ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0d ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0e ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0f ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0g ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn0h ring0 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1a ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1b ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1c ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1d ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1e ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1f ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1g ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp1h ring1 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1a ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1b ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1c ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1d ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1e ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1f ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1g ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn1h ring1 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2a ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2b ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2c ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2d ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2e ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2f ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2g ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp2h ring2 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2a ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2b ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2c ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2d ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2e ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2f ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2g ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn2h ring2 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3a ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3b ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3c ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3d ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3e ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3f ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3g ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp3h ring3 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3a ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3b ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3c ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3d ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3e ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3f ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3g ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn3h ring3 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4a ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4b ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4c ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4d ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4e ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4f ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4g ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp4h ring4 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4a ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4b ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4c ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4d ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4e ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4f ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4g ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn4h ring4 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5a ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5b ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5c ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5d ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5e ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5f ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5g ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp5h ring5 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5a ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5b ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5c ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5d ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5e ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5f ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5g ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn5h ring5 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6a ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6b ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6c ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6d ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6e ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6f ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6g ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp6h ring6 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6a ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6b ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6c ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6d ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6e ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6f ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6g ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn6h ring6 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7a ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7b ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7c ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7d ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7e ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7f ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7g ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsp7h ring7 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7a ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7b ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7c ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7d ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7e ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7f ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7g ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nsn7h ring7 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* latches across complementary nodes
Nlp0a ring0 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ 32 fins in 4 units; half the stage drive holds the pair apart without stalling its edges
Nlp0b ring0 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp0c ring0 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp0d ring0 ring4 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln0a ring0 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln0b ring0 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln0c ring0 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln0d ring0 ring4 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp1a ring1 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp1b ring1 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp1c ring1 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp1d ring1 ring5 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln1a ring1 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln1b ring1 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln1c ring1 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln1d ring1 ring5 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp2a ring2 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp2b ring2 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp2c ring2 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp2d ring2 ring6 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln2a ring2 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln2b ring2 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln2c ring2 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln2d ring2 ring6 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp3a ring3 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp3b ring3 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp3c ring3 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp3d ring3 ring7 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln3a ring3 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln3b ring3 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln3c ring3 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln3d ring3 ring7 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp4a ring4 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp4b ring4 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp4c ring4 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp4d ring4 ring0 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln4a ring4 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln4b ring4 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln4c ring4 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln4d ring4 ring0 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp5a ring5 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp5b ring5 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp5c ring5 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp5d ring5 ring1 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln5a ring5 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln5b ring5 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln5c ring5 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln5d ring5 ring1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp6a ring6 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp6b ring6 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp6c ring6 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp6d ring6 ring2 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln6a ring6 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln6b ring6 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln6c ring6 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln6d ring6 ring2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp7a ring7 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp7b ring7 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp7c ring7 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nlp7d ring7 ring3 vring vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln7a ring7 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln7b ring7 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln7c ring7 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nln7d ring7 ring3 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* fixed capacitors
Nfix0 vss ring0 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}   $ holds band 15 near 4.4 GHz at ss and shrinks the top band steps; layout wiring takes its place. Trimmed from 48 fins for the wider phase buffers
Nfix1 vss ring1 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}
Nfix2 vss ring2 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}
Nfix3 vss ring3 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}
Nfix4 vss ring4 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}
Nfix5 vss ring5 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}
Nfix6 vss ring6 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}
Nfix7 vss ring7 vss vss nmos_lvt l=190n nfin=42 asej={aj(42)} adej={aj(42)} psej={pj(42)} pdej={pj(42)}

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
Nphp0a ph0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ four units of 2 fins: the adder's edges average four offsets and a faster edge leaves less to the input threshold
Nphp0b ph0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp0c ph0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp0d ph0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn0a ph0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn0b ph0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn0c ph0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn0d ph0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp0 dv0 ring4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ the divider needs no matched phases, so one unit does; every node still sees the same load
Ndvn0 dv0 ring4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp1a ph1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp1b ph1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp1c ph1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp1d ph1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn1a ph1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn1b ph1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn1c ph1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn1d ph1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp1 dv1 ring5 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn1 dv1 ring5 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp2a ph2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp2b ph2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp2c ph2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp2d ph2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn2a ph2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn2b ph2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn2c ph2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn2d ph2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp2 dv2 ring6 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn2 dv2 ring6 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp3a ph3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp3b ph3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp3c ph3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp3d ph3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn3a ph3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn3b ph3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn3c ph3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn3d ph3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp3 dv3 ring7 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn3 dv3 ring7 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp4a ph4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp4b ph4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp4c ph4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp4d ph4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn4a ph4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn4b ph4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn4c ph4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn4d ph4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp4 dv4 ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn4 dv4 ring0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp5a ph5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp5b ph5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp5c ph5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp5d ph5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn5a ph5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn5b ph5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn5c ph5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn5d ph5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp5 dv5 ring1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn5 dv5 ring1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp6a ph6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp6b ph6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp6c ph6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp6d ph6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn6a ph6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn6b ph6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn6c ph6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn6d ph6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvp6 dv6 ring2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ndvn6 dv6 ring2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp7a ph7 ring3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp7b ph7 ring3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp7c ph7 ring3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphp7d ph7 ring3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn7a ph7 ring3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn7b ph7 ring3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn7c ph7 ring3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nphn7d ph7 ring3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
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
