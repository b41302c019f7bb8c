* Output clock buffer

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

* unit inverters, drawn as separate devices so that their offsets average
.subckt outbuf_unit1 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn y a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends outbuf_unit1

.subckt outbuf_unit2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
.ends outbuf_unit2

.subckt outbuf_unit5 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
Nn y a vss vss nmos_lvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}
.ends outbuf_unit5

.subckt outbuf vdd vss in out
* first stage, 3 fins, a light load on the adder's XOR, which sets the short-pulse error
Xa1 vdd vss in m1 outbuf_unit1
Xa2 vdd vss in m1 outbuf_unit1
Xa3 vdd vss in m1 outbuf_unit1

* second stage, 8 fins
Xb1 vdd vss m1 m2 outbuf_unit2
Xb2 vdd vss m1 m2 outbuf_unit2
Xb3 vdd vss m1 m2 outbuf_unit2
Xb4 vdd vss m1 m2 outbuf_unit2

* third stage, 20 fins
Xc1 vdd vss m2 m3 outbuf_unit5
Xc2 vdd vss m2 m3 outbuf_unit5
Xc3 vdd vss m2 m3 outbuf_unit5
Xc4 vdd vss m2 m3 outbuf_unit5

* last stage, 50 fins, keeps a 31 ps pulse into 20 fF at ss
Xd1 vdd vss m3 out outbuf_unit5
Xd2 vdd vss m3 out outbuf_unit5
Xd3 vdd vss m3 out outbuf_unit5
Xd4 vdd vss m3 out outbuf_unit5
Xd5 vdd vss m3 out outbuf_unit5
Xd6 vdd vss m3 out outbuf_unit5
Xd7 vdd vss m3 out outbuf_unit5
Xd8 vdd vss m3 out outbuf_unit5
Xd9 vdd vss m3 out outbuf_unit5
Xd10 vdd vss m3 out outbuf_unit5

* wire loads
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
Cw3 m3 vss {wire_cap}
Cw4 out vss {wire_cap}
.ends outbuf
