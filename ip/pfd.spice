* Tri-state PFD with guard

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt pfd vdd vss ref fb guard up upb dn dnb
* reference flop
Nra1 rx1 ref vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nra2 ra rst rx1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nra3 ra rst vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nru1 ru ra vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nru2 ru ref ry1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nru3 ry1 ra vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nruk ru up vdd vdd pmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ weak keepers make ru static, so a long gap at 125 C cannot flip it
Nrul ru up vss vss nmos_lvt l=120n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ long, so it slows the reset of ru as little as it can

* feedback flop
Nfa1 fx1 fb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfa2 fa rst fx1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfa3 fa rst vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nfu1 fu fa vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nfu2 fu fb fy1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfu3 fy1 fa vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfuk fu dn vdd vdd pmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ weak keepers make fu static
Nful fu dn vss vss nmos_lvt l=120n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* up and upb
Nut1 ux vss ru vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ always-on pass gate matches the extra inverter of upb
Nut2 ux vdd ru vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nui1 up ux vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nui2 up ux vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nub1 uw ru vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nub2 uw ru vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nub3 upb uw vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nub4 upb uw vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* dn and dnb
Ndt1 dx vss fu vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ always-on pass gate matches the extra inverter of dnb
Ndt2 dx vdd fu vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ndi1 dn dx vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndi2 dn dx vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndb1 dw fu vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ndb2 dw fu vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ndb3 dnb dw vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ndb4 dnb dw vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* reset when both are high
Nbo1 bothb up vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ NAND of the outputs, so the pulse hardly depends on which edge came first
Nbo2 bothb dn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbo3 bothb up bz1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbo4 bz1 dn vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nrs1 rst bothb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nrs2 rst gb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nrs3 rst bothb rz1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nrs4 rz1 gb vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* guard timer
Nan1 any ru vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nan2 any fu vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nan3 any ru az1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nan4 az1 fu vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nad1 anyb any vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nad2 anyb any vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Rgd anyb anyr {30k*res_scale}  $ sets the guard near 150 ps at tt, so ss stays under 250 ps
Cgd anyr vss {2f*cap_scale}
Nad3 anyd anyr vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nad4 anyd anyr vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* guard reset
Ngd1 gb guard vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngd2 gb any vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngd3 gb anyd vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngd4 gb guard gz1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngd5 gz1 any gz2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngd6 gz2 anyd vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* wire loads
Cw1 rx1 vss {wire_cap}
Cw2 ra vss {wire_cap}
Cw3 ru vss {wire_cap}
Cw4 ry1 vss {wire_cap}
Cw5 fx1 vss {wire_cap}
Cw6 fa vss {wire_cap}
Cw7 fu vss {wire_cap}
Cw8 fy1 vss {wire_cap}
Cw9 ux vss {wire_cap}
Cw10 uw vss {wire_cap}
Cw11 dx vss {wire_cap}
Cw12 dw vss {wire_cap}
Cw13 bz1 vss {wire_cap}
Cw14 bothb vss {wire_cap}
Cw15 rst vss {wire_cap}
Cw16 rz1 vss {wire_cap}
Cw17 any vss {wire_cap}
Cw18 az1 vss {wire_cap}
Cw19 anyb vss {wire_cap}
Cw20 anyr vss {wire_cap}
Cw21 anyd vss {wire_cap}
Cw22 gb vss {wire_cap}
Cw23 gz1 vss {wire_cap}
Cw24 gz2 vss {wire_cap}
.ends
