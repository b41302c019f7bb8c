* Beta-multiplier bias

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt bias vdd vss en vbn vbp
* enable inverter
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* beta multiplier
Nm1 vbn vbn vss vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nm2 vbp vbn src vss nmos_lvt l=40n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}   $ K = 4
Rs src vss {6.3k*res_scale}  $ about 10.6 uA at tt, 11.5 uA at ss; 6.7 to 19.5 uA over the crossings
Nm3 vbp vbp vdd vdd pmos_lvt l=40n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Nm4 vbn vbp vdd vdd pmos_lvt l=40n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}

* start-up
Nsp st vbn vdd vdd pmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ weak, so Nsn wins once vbn is up and the kick stops
Nsn st vbn vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Ns1 vbp st vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nsoff st enb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* power-down clamps
Noffn vbn enb vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Noffp vbp en vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* wire loads
Cw1 enb vss {wire_cap}
Cw2 src vss {wire_cap}
Cw3 st vss {wire_cap}
.ends
