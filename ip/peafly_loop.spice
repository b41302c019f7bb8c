* peafly loop

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt peafly_loop vdd vss enable ref pump_en preset guard restart b0 b1 b2 b3 n0 n1 n2 n3 n4
+ icp0 icp1 icp2 icp3 icp4 vctrl fb ctlclk
Xbias vdd vss enable vbn vbp bias
Xpfd vdd vss ref fb guard up upb dn dnb pfd
Xcp vdd vss up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 preset vbn vbp vctrl cp
Xlpf vctrl vss lpf
Xvco vdd vss vctrl b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 vco
Xdiv vdd vss dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 n0 n1 n2 n3 n4 restart ref fb ctlclk div

* adder input stages as loads
Xload0 vdd vss ph0 fa_input
Xload1 vdd vss ph1 fa_input
Xload2 vdd vss ph2 fa_input
Xload3 vdd vss ph3 fa_input
Xload4 vdd vss ph4 fa_input
Xload5 vdd vss ph5 fa_input
Xload6 vdd vss ph6 fa_input
Xload7 vdd vss ph7 fa_input

* wire loads
Cw1 up vss {wire_cap}
Cw2 upb vss {wire_cap}
Cw3 dn vss {wire_cap}
Cw4 dnb vss {wire_cap}
Cw5 vbn vss {wire_cap}
Cw6 vbp vss {wire_cap}
Cph0 ph0 vss {wire_cap}
Cdv0 dv0 vss {wire_cap}
Cph1 ph1 vss {wire_cap}
Cdv1 dv1 vss {wire_cap}
Cph2 ph2 vss {wire_cap}
Cdv2 dv2 vss {wire_cap}
Cph3 ph3 vss {wire_cap}
Cdv3 dv3 vss {wire_cap}
Cph4 ph4 vss {wire_cap}
Cdv4 dv4 vss {wire_cap}
Cph5 ph5 vss {wire_cap}
Cdv5 dv5 vss {wire_cap}
Cph6 ph6 vss {wire_cap}
Cdv6 dv6 vss {wire_cap}
Cph7 ph7 vss {wire_cap}
Cdv7 dv7 vss {wire_cap}
.ends peafly_loop

.subckt fa_input vdd vss in
Np1 out in vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn1 out in vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw1 out vss {wire_cap}
.ends fa_input
