* Output clock buffer

.subckt outbuf vdd vss in out
* four inverters at a fan-out of about 2.5
Nap m1 in vdd vdd pmos_lvt l=20n nfin=3   $ light load on the adder's XOR, which sets the short-pulse error
Nan m1 in vss vss nmos_lvt l=20n nfin=3
Nbp m2 m1 vdd vdd pmos_lvt l=20n nfin=8
Nbn m2 m1 vss vss nmos_lvt l=20n nfin=8
Ncp m3 m2 vdd vdd pmos_lvt l=20n nfin=20
Ncn m3 m2 vss vss nmos_lvt l=20n nfin=20
Ndp out m3 vdd vdd pmos_lvt l=20n nfin=50   $ keeps a 31 ps pulse into 20 fF at ss
Ndn out m3 vss vss nmos_lvt l=20n nfin=50

* wire loads
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
Cw3 m3 vss {wire_cap}
Cw4 out vss {wire_cap}
.ends outbuf
