* Beta-multiplier bias

.subckt bias vdd vss en vbn vbp
* enable inverter
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1
Nenn enb en vss vss nmos_lvt l=20n nfin=1

* beta multiplier
Nm1 vbn vbn vss vss nmos_lvt l=40n nfin=4
Nm2 vbp vbn src vss nmos_lvt l=40n nfin=16  $ K = 4
Rs src vss {6.3k*res_scale}  $ about 10 uA at tt, 11.5 uA at ss
Nm3 vbp vbp vdd vdd pmos_lvt l=40n nfin=12
Nm4 vbn vbp vdd vdd pmos_lvt l=40n nfin=12

* start-up
Nsp st vbn vdd vdd pmos_lvt l=80n nfin=1  $ weak, so Nsn wins once vbn is up and the kick stops
Nsn st vbn vss vss nmos_lvt l=20n nfin=4
Ns1 vbp st vss vss nmos_lvt l=20n nfin=1
Nsoff st enb vss vss nmos_lvt l=20n nfin=1

* power-down clamps
Noffn vbn enb vss vss nmos_lvt l=20n nfin=2
Noffp vbp en vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw1 enb vss {wire_cap}
Cw2 src vss {wire_cap}
Cw3 st vss {wire_cap}
.ends
