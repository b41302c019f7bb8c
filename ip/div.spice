* Feedback divider with phase-aligned restart

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt div vdd vss dv0 dv1 dv2 dv3 dv4 dv5 dv6 dv7 n0 n1 n2 n3 n4 restart ref fb ctlclk

* sampler enable
Npen1 enp ref vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npen2 en arm enp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnen1 en ref vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnen2 en arm vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnenb enb en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* phase samplers
Npsd0 dvb0 dv0 vdd vdd pmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ keeps the latch off the phase line, and 30 nm puts the sampling instant inside a phase step before ref at every corner and load
Nnsd0 dvb0 dv0 vss vss nmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsg0 dvb0 enb sl0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsg0 dvb0 en sl0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsk0 skp0 s0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ clocked keeper, so the pass gate never fights it
Npsc0 sl0 en skp0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsc0 sl0 enb skn0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsk0 skn0 s0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsi0 s0 sl0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ the select lines load the latch through these buffers only
Nnsi0 s0 sl0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsb0 sn0 s0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsb0 sn0 s0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsd1 dvb1 dv1 vdd vdd pmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsd1 dvb1 dv1 vss vss nmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsg1 dvb1 enb sl1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsg1 dvb1 en sl1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsk1 skp1 s1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsc1 sl1 en skp1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsc1 sl1 enb skn1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsk1 skn1 s1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsi1 s1 sl1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsi1 s1 sl1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsb1 sn1 s1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsb1 sn1 s1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsd2 dvb2 dv2 vdd vdd pmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsd2 dvb2 dv2 vss vss nmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsg2 dvb2 enb sl2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsg2 dvb2 en sl2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsk2 skp2 s2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsc2 sl2 en skp2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsc2 sl2 enb skn2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsk2 skn2 s2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsi2 s2 sl2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsi2 s2 sl2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsb2 sn2 s2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsb2 sn2 s2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsd3 dvb3 dv3 vdd vdd pmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsd3 dvb3 dv3 vss vss nmos_lvt l=30n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsg3 dvb3 enb sl3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsg3 dvb3 en sl3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsk3 skp3 s3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsc3 sl3 en skp3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsc3 sl3 enb skn3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnsk3 skn3 s3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npsi3 s3 sl3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsi3 s3 sl3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npsb3 sn3 s3 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnsb3 sn3 s3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* arm flop, master
Nprb refb ref vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnrb refb ref vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npmg restart ref m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnmg restart refb m vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npmi mb m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnmi mb m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npmk m mb vdd vdd pmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnmk m mb vss vss nmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* arm flop, slave
Npag mb refb arm vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ two fins, so arm and run reach the go flop before the first selected clock edge at ss and -40 C
Nnag mb ref arm vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npai armb arm vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnai armb arm vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npak arm armb vdd vdd pmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnak arm armb vss vss nmos_lvt l=80n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* Run must reach the go flop after the new select has settled and before the next falling clock.
Npr1 run armb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnr1 run armb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* The select takes the last phase to rise before the sampling instant, so the divider's own
* delay comes off the first fb edge after a restart.
* clock select, first level
Npl0a dv7 s0 t0 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl0a dv7 sn0 t0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl0b dv0 sn0 t0 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl0b dv0 s0 t0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl1a dv1 s2 t1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl1a dv1 sn2 t1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl1b dv2 sn2 t1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl1b dv2 s2 t1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl2a dv6 s2 t2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl2a dv6 sn2 t2 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl2b dv5 sn2 t2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl2b dv5 s2 t2 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl3a dv4 s0 t3 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl3a dv4 sn0 t3 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npl3b dv3 sn0 t3 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnl3b dv3 s0 t3 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* clock select, second level and root
Npm0a t0 s3 u0 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnm0a t0 sn3 u0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npm0b t2 sn3 u0 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnm0b t2 s3 u0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npm1a t1 s3 u1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnm1a t1 sn3 u1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npm1b t3 sn3 u1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnm1b t3 s3 u1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nprta u0 s1 tout vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrta u0 sn1 tout vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nprtb u1 sn1 tout vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrtb u1 s1 tout vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npck cclkb tout vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnck cclkb tout vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* terminal count
Nph1a h1p ro0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ h1 and h2 both high when the count shares no bit with N
Nph1b h1p n0 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nph1c h1 ro1 h1p vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nph1d h1 n1 h1p vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnh1a h1 ro0 h1n0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnh1b h1n0 n0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnh1c h1 ro1 h1n1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnh1d h1n1 n1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nph2d h2q n4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nph2a h2p ro2 h2q vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nph2b h2p n2 h2q vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nph2c h2 ro3 h2p vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ bit 3 of N is set for every N below 16
Nnh2a h2 ro2 h2n vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnh2b h2n n2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnh2c h2 ro3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnh2d h2 n4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* terminal flop
Nptg tx go vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ after go falls, tx must rise before the next capture edge
Npth1 tx h1 tq vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npth2 tx h2 tq vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npt4 tq n4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npt3 tq ro3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npt2 tq ro2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npt1 tq ro1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nntc tx cclkb tc vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ on top, so the stack below cannot share charge with tx while the clock is low
Nnth2 tc h2 ta vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ h2 settles last, so the nodes below it are already discharged
Nnth1 ta h1 tg vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnt3 tc ro3 tb3 vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ N = 16 ends on count 15 here, with bit 3 on top because it settles last and three fins for six in series
Nnt2 tb3 ro2 tb2 vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnt1 tb2 ro1 tb1 vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnt4 tb1 n4 tg vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nntg tg go vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nptc typ cclkb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npty ty tx typ vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnty ty cclkb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nptq tqp cclkb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nptq2 termb ty tqp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nntq termb ty vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* go flop
Npgr gpa run vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npgt gpa termb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ termb must charge gx in the half cycle before the go flop samples
Npgc gx cclkb gpa vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nngr gx run gdn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nngt gdn termb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npgy gy cclkb gyp vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npgs gyp armb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ two fins in series each, so gy still precharges within half a cycle
Nngs gy armb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ holds go low while run is low, even when a tracking select stops the clock
Nngy gy gx gyn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nngc gyn cclkb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npgq gob gy vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nngq gob cclkb gqn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nngqy gqn gy vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npgo go gob vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ drives the counter's reset devices and the terminal flop at every terminal count
Nngo go gob vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Go low holds the counter, and at the end of each count it removes one clock edge.
Npcg1 cgp cclkb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npcg2 cclkg gob cgp vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nncg1 cclkg cclkb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nncg2 cclkg gob vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* The count restarts from 13 because the registered terminal lets it run one step past the end.
* ripple down counter, bit 0
Nprx0 ra0 ro0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nprc0 rx0 cclkg ra0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnrx0 rx0 ro0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npry0 ry0 cclkg vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnry0 ry0 rx0 rb0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrc0 rb0 cclkg vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npro0 ro0 ry0 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ three fins, so the ripple to bit 3 and the terminal gates fit one cycle at 0.3 fF
Nnrq0 ro0 cclkg rc0 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnro0 rc0 ry0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nprf0 ro0 go vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ reset to 1, its clock is held low

* ripple down counter, bit 1
Nprx1 ra1 ro1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nprc1 rx1 ro0 ra1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnrx1 rx1 ro1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npry1 ry1 ro0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnry1 ry1 rx1 rb1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrc1 rb1 ro0 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npro1 ro1 ry1 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnrq1 ro1 ro0 rc1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnro1 rc1 ry1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrf1 rx1 gob vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ reset to 0 while bit 0 holds its clock high
Nprf1 ry1 go vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* ripple down counter, bit 2
Nprx2 ra2 ro2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nprc2 rx2 ro1 ra2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnrx2 rx2 ro2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npry2 ry2 ro1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnry2 ry2 rx2 rb2 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrc2 rb2 ro1 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npro2 ro2 ry2 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnrq2 ro2 ro1 rc2 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnro2 rc2 ry2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nprf2 ro2 go vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ reset to 1, bit 1 holds its clock low

* ripple down counter, bit 3
Nprx3 ra3 ro3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nprc3 rx3 ro2 ra3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnrx3 rx3 ro3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npry3 ry3 ro2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnry3 ry3 rx3 rb3 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrc3 rb3 ro2 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npro3 ro3 ry3 vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnrq3 ro3 ro2 rc3 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnro3 rc3 ry3 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnrf3 ry3 gob rb3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ reset to 1 through the evaluate stage, bit 2 holds its clock high

* fb flop
Npfg fxp gob vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npff fx fb fxp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ fb rises on the removed edge and holds from count 13 down to 10
Npf3 fx ro3 fxp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npf2 fxq ro2 fxp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npf1 fx ro1 fxq vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnfg fx gob fxc vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnff fx fb fxn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnf3 fxn ro3 fxm vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnf2 fxm ro2 fxc vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnf1 fxm ro1 fxc vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnfc fxc cclkb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npfc fyp cclkb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npfy fy fx fyp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnfy fy cclkb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npfq fqp cclkb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npfq2 fq fy fqp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnfq fq fy vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npfb fb fq vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ drives the PFD input and the wire to it
Nnfb fb fq vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* divide by 32 for ctlclk
Npkd dv0b dv0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ keeps dv0's load near the other phases
Nnkd dv0b dv0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkx0 ka0 ko0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkc0 kx0 dv0b ka0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkx0 kx0 ko0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npky0 ky0 dv0b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnky0 ky0 kx0 kb0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkc0 kb0 dv0b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npko0 ko0 ky0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkq0 ko0 dv0b kc0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnko0 kc0 ky0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* divide by 32, stage 1
Npkx1 ka1 ko1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkc1 kx1 ko0 ka1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkx1 kx1 ko1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npky1 ky1 ko0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnky1 ky1 kx1 kb1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkc1 kb1 ko0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npko1 ko1 ky1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkq1 ko1 ko0 kc1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnko1 kc1 ky1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* divide by 32, stage 2
Npkx2 ka2 ko2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkc2 kx2 ko1 ka2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkx2 kx2 ko2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npky2 ky2 ko1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnky2 ky2 kx2 kb2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkc2 kb2 ko1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npko2 ko2 ky2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkq2 ko2 ko1 kc2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnko2 kc2 ky2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* divide by 32, stage 3
Npkx3 ka3 ko3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkc3 kx3 ko2 ka3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkx3 kx3 ko3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npky3 ky3 ko2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnky3 ky3 kx3 kb3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkc3 kb3 ko2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npko3 ko3 ky3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkq3 ko3 ko2 kc3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnko3 kc3 ky3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* divide by 32, stage 4 and output
Npkx4 ka4 ko4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkc4 kx4 ko3 ka4 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkx4 kx4 ko4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npky4 ky4 ko3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnky4 ky4 kx4 kb4 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkc4 kb4 ko3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npko4 ko4 ky4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnkq4 ko4 ko3 kc4 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnko4 kc4 ky4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npkb ctlclk ko4 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnkb ctlclk ko4 vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* wire loads
Cenp enp vss {wire_cap}
Cen en vss {wire_cap}
Carm arm vss {wire_cap}
Cenb enb vss {wire_cap}
Cdvb0 dvb0 vss {wire_cap}
Csl0 sl0 vss {wire_cap}
Cskp0 skp0 vss {wire_cap}
Cs0 s0 vss {wire_cap}
Cskn0 skn0 vss {wire_cap}
Csn0 sn0 vss {wire_cap}
Cdvb1 dvb1 vss {wire_cap}
Csl1 sl1 vss {wire_cap}
Cskp1 skp1 vss {wire_cap}
Cs1 s1 vss {wire_cap}
Cskn1 skn1 vss {wire_cap}
Csn1 sn1 vss {wire_cap}
Cdvb2 dvb2 vss {wire_cap}
Csl2 sl2 vss {wire_cap}
Cskp2 skp2 vss {wire_cap}
Cs2 s2 vss {wire_cap}
Cskn2 skn2 vss {wire_cap}
Csn2 sn2 vss {wire_cap}
Cdvb3 dvb3 vss {wire_cap}
Csl3 sl3 vss {wire_cap}
Cskp3 skp3 vss {wire_cap}
Cs3 s3 vss {wire_cap}
Cskn3 skn3 vss {wire_cap}
Csn3 sn3 vss {wire_cap}
Crefb refb vss {wire_cap}
Cm m vss {wire_cap}
Cmb mb vss {wire_cap}
Carmb armb vss {wire_cap}
Crun run vss {wire_cap}
Ct0 t0 vss {wire_cap}
Ct1 t1 vss {wire_cap}
Ct2 t2 vss {wire_cap}
Ct3 t3 vss {wire_cap}
Cu0 u0 vss {wire_cap}
Cu1 u1 vss {wire_cap}
Ctout tout vss {wire_cap}
Ccclkb cclkb vss {wire_cap}
Ch1p h1p vss {wire_cap}
Cro0 ro0 vss {wire_cap}
Ch1 h1 vss {wire_cap}
Cro1 ro1 vss {wire_cap}
Ch1n0 h1n0 vss {wire_cap}
Ch1n1 h1n1 vss {wire_cap}
Ch2q h2q vss {wire_cap}
Ch2p h2p vss {wire_cap}
Cro2 ro2 vss {wire_cap}
Ch2 h2 vss {wire_cap}
Cro3 ro3 vss {wire_cap}
Ch2n h2n vss {wire_cap}
Ctx tx vss {wire_cap}
Cgo go vss {wire_cap}
Ctc tc vss {wire_cap}
Ctq tq vss {wire_cap}
Cta ta vss {wire_cap}
Ctg tg vss {wire_cap}
Ctb3 tb3 vss {wire_cap}
Ctb2 tb2 vss {wire_cap}
Ctb1 tb1 vss {wire_cap}
Ctyp typ vss {wire_cap}
Cty ty vss {wire_cap}
Ctqp tqp vss {wire_cap}
Ctermb termb vss {wire_cap}
Cgpa gpa vss {wire_cap}
Cgx gx vss {wire_cap}
Cgdn gdn vss {wire_cap}
Cgy gy vss {wire_cap}
Cgyp gyp vss {wire_cap}
Cgyn gyn vss {wire_cap}
Cgob gob vss {wire_cap}
Cgqn gqn vss {wire_cap}
Ccgp cgp vss {wire_cap}
Ccclkg cclkg vss {wire_cap}
Cra0 ra0 vss {wire_cap}
Crx0 rx0 vss {wire_cap}
Cry0 ry0 vss {wire_cap}
Crb0 rb0 vss {wire_cap}
Crc0 rc0 vss {wire_cap}
Cra1 ra1 vss {wire_cap}
Crx1 rx1 vss {wire_cap}
Cry1 ry1 vss {wire_cap}
Crb1 rb1 vss {wire_cap}
Crc1 rc1 vss {wire_cap}
Cra2 ra2 vss {wire_cap}
Crx2 rx2 vss {wire_cap}
Cry2 ry2 vss {wire_cap}
Crb2 rb2 vss {wire_cap}
Crc2 rc2 vss {wire_cap}
Cra3 ra3 vss {wire_cap}
Crx3 rx3 vss {wire_cap}
Cry3 ry3 vss {wire_cap}
Crb3 rb3 vss {wire_cap}
Crc3 rc3 vss {wire_cap}
Cfxp fxp vss {wire_cap}
Cfx fx vss {wire_cap}
Cfxq fxq vss {wire_cap}
Cfxc fxc vss {wire_cap}
Cfxn fxn vss {wire_cap}
Cfxm fxm vss {wire_cap}
Cfyp fyp vss {wire_cap}
Cfy fy vss {wire_cap}
Cfqp fqp vss {wire_cap}
Cfq fq vss {wire_cap}
Cdv0b dv0b vss {wire_cap}
Cka0 ka0 vss {wire_cap}
Cko0 ko0 vss {wire_cap}
Ckx0 kx0 vss {wire_cap}
Cky0 ky0 vss {wire_cap}
Ckb0 kb0 vss {wire_cap}
Ckc0 kc0 vss {wire_cap}
Cka1 ka1 vss {wire_cap}
Cko1 ko1 vss {wire_cap}
Ckx1 kx1 vss {wire_cap}
Cky1 ky1 vss {wire_cap}
Ckb1 kb1 vss {wire_cap}
Ckc1 kc1 vss {wire_cap}
Cka2 ka2 vss {wire_cap}
Cko2 ko2 vss {wire_cap}
Ckx2 kx2 vss {wire_cap}
Cky2 ky2 vss {wire_cap}
Ckb2 kb2 vss {wire_cap}
Ckc2 kc2 vss {wire_cap}
Cka3 ka3 vss {wire_cap}
Cko3 ko3 vss {wire_cap}
Ckx3 kx3 vss {wire_cap}
Cky3 ky3 vss {wire_cap}
Ckb3 kb3 vss {wire_cap}
Ckc3 kc3 vss {wire_cap}
Cka4 ka4 vss {wire_cap}
Cko4 ko4 vss {wire_cap}
Ckx4 kx4 vss {wire_cap}
Cky4 ky4 vss {wire_cap}
Ckb4 kb4 vss {wire_cap}
Ckc4 kc4 vss {wire_cap}
.ends div
