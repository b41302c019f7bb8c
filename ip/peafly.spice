* peafly clock generator

.subckt peafly vdd vss enable ref pump_en preset guard restart b0 b1 b2 b3 n0 n1 n2 n3 n4
+ icp0 icp1 icp2 icp3 icp4 rstb f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 load ack clk_out vctrl fb ctlclk
Xbias vdd vss enable vbn vbp bias
Xpfd vdd vss ref fb guard up upb dn dnb pfd
Xcp vdd vss up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 preset vbn vbp vctrl cp
Xlpf vctrl vss lpf
Xvco vdd vss vctrl b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 vco
Xdiv vdd vss dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 n0 n1 n2 n3 n4 restart ref fb ctlclk div
Xfa vdd vss rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 load ack clk clk_out fa
Xout vdd vss clk clk_out outbuf

* wire loads
Cw1 up vss {wire_cap}
Cw2 upb vss {wire_cap}
Cw3 dn vss {wire_cap}
Cw4 dnb vss {wire_cap}
Cw5 vbn vss {wire_cap}
Cw6 vbp vss {wire_cap}
Cw7 clk vss {wire_cap}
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
.ends peafly
