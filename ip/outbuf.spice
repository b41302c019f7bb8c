* Output clock buffer

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt outbuf vdd vss in out
* four inverters at a fan-out of about 2.5
Nap m1 in vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ light load on the adder's XOR, which sets the short-pulse error
Nan m1 in vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nbp m2 m1 vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nbn m2 m1 vss vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Ncp m3 m2 vdd vdd pmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}
Ncn m3 m2 vss vss nmos_lvt l=20n nfin=20 asej={aj(20)} adej={aj(20)} psej={pj(20)} pdej={pj(20)}
Ndp out m3 vdd vdd pmos_lvt l=20n nfin=50 asej={aj(50)} adej={aj(50)} psej={pj(50)} pdej={pj(50)}   $ keeps a 31 ps pulse into 20 fF at ss
Ndn out m3 vss vss nmos_lvt l=20n nfin=50 asej={aj(50)} adej={aj(50)} psej={pj(50)} pdej={pj(50)}

* wire loads
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
Cw3 m3 vss {wire_cap}
Cw4 out vss {wire_cap}
.ends outbuf
