* Current-steering charge pump

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

.subckt cp vdd vss up upb dn dnb en icp0 icp1 icp2 icp3 icp4 preset vbn vbp vctrl
* replica branch
Nrh rh vss vdd vdd pmos_lvt l=40n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}   $ an on head, four units
Nrp rp vbp rh vdd pmos_lvt l=40n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}   $ four DN units
Nrps rx vss rp vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}   $ an on DN switch, four units
Nrns rx vdd rn vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}   $ an on UP switch, four units
Nrn rn vbnup rf vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ four UP units
Nrf rf vdd vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ an on foot, four units
Cup vbnup vss {2p*cap_scale}  $ dominant pole of the replica loop, also soaks up gate kickback

* bias line decoupling
Cvbp vbp vdd {1p*cap_scale}  $ keeps leg drain swings off the DN gates and the replica
Cvbn vbn vss {0.2p*cap_scale}

* replica amplifier input pairs
Natn asn vbn vss vss nmos_lvt l=40n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ a quarter of the bias current
Nan1 ad1 rx asn vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nan2 ad2 vctrl asn vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Natp asp vbp vdd vdd pmos_lvt l=40n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ a quarter of the bias current
Nap1 ae1 rx asp vdd pmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nap2 ae2 vctrl asp vdd pmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* replica amplifier current summing
Nad1 ad1 ad1 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nad2 ad2 ad2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nae1 ae1 ae1 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nae2 ae2 ae2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Naf2 af2 ad2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Naf2d af2 af2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nag2 ag2 ae2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nag2d ag2 ag2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nao1 vbnup ad1 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nao2 vbnup af2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nao3 vbnup ae1 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nao4 vbnup ag2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* dump buffer input pairs
Nbtn bsn vbn vss vss nmos_lvt l=40n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ a quarter of the bias current
Nbn1 bd1 vctrl bsn vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbn2 bd2 dump bsn vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbtp bsp vbp vdd vdd pmos_lvt l=40n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ a quarter of the bias current
Nbp1 be1 vctrl bsp vdd pmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nbp2 be2 dump bsp vdd pmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* dump buffer current summing
Nbd1 bd1 bd1 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbd2 bd2 bd2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbe1 be1 be1 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbe2 be2 be2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbf2 bf2 bd2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbf2d bf2 bf2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbg2 bg2 be2 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbg2d bg2 bg2 vdd vdd pmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nbo1 dump bd1 vdd vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ 4x mirror so the buffer can carry a whole code-1 leg
Nbo2 dump bf2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nbo3 dump be1 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nbo4 dump bg2 vdd vdd pmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* dump node reservoir
Cdump dump vss {0.5p*cap_scale}  $ holds dump within a few mV through an UP or DN pulse

* leg 0 select
Ns0a onb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns0b onb0 en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns0c onb0 icp0 s0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns0d s0 en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns0e on0 onb0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns0f on0 onb0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng0a vbnup on0 gn0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng0b vbnup onb0 gn0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng0c gn0 onb0 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng0d vbp on0 gp0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng0e vbp onb0 gp0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng0f gp0 on0 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* leg 0 sources and steering, 1 x about 2.2 uA at tt
Nu0f fn0 on0 vss vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ foot, stacks with the source to cut leakage of an off leg
Nu0 un0 gn0 fn0 vss nmos_lvt l=40n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu0v vctrl up un0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nu0d dump upb un0 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nd0h hp0 onb0 vdd vdd pmos_lvt l=40n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ head, stacks with the source to cut leakage of an off leg
Nd0 dp0 gp0 hp0 vdd pmos_lvt l=40n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nd0v vctrl dnb dp0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nd0d dump dn dp0 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* leg 1 select
Ns1a onb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1b onb1 en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1c onb1 icp1 s1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1d s1 en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1e on1 onb1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns1f on1 onb1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng1a vbnup on1 gn1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng1b vbnup onb1 gn1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng1c gn1 onb1 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng1d vbp on1 gp1 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng1e vbp onb1 gp1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng1f gp1 on1 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* leg 1 sources and steering, 2 x about 2.2 uA at tt
Nu1f fn1 on1 vss vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}   $ foot, stacks with the source to cut leakage of an off leg
Nu1 un1 gn1 fn1 vss nmos_lvt l=40n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu1v vctrl up un1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nu1d dump upb un1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nd1h hp1 onb1 vdd vdd pmos_lvt l=40n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}   $ head, stacks with the source to cut leakage of an off leg
Nd1 dp1 gp1 hp1 vdd pmos_lvt l=40n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nd1v vctrl dnb dp1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nd1d dump dn dp1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* leg 2 select
Ns2a onb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2b onb2 en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2c onb2 icp2 s2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2d s2 en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2e on2 onb2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns2f on2 onb2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng2a vbnup on2 gn2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng2b vbnup onb2 gn2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng2c gn2 onb2 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng2d vbp on2 gp2 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng2e vbp onb2 gp2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng2f gp2 on2 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* leg 2 sources and steering, 4 x about 2.2 uA at tt
Nu2f fn2 on2 vss vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ foot, stacks with the source to cut leakage of an off leg
Nu2 un2 gn2 fn2 vss nmos_lvt l=40n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu2v vctrl up un2 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nu2d dump upb un2 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nd2h hp2 onb2 vdd vdd pmos_lvt l=40n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}   $ head, stacks with the source to cut leakage of an off leg
Nd2 dp2 gp2 hp2 vdd pmos_lvt l=40n nfin=12 asej={aj(12)} adej={aj(12)} psej={pj(12)} pdej={pj(12)}
Nd2v vctrl dnb dp2 vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nd2d dump dn dp2 vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}

* leg 3 select
Ns3a onb3 icp3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns3b onb3 en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns3c onb3 icp3 s3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns3d s3 en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns3e on3 onb3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns3f on3 onb3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng3a vbnup on3 gn3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng3b vbnup onb3 gn3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng3c gn3 onb3 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng3d vbp on3 gp3 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng3e vbp onb3 gp3 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng3f gp3 on3 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* leg 3 sources and steering, 8 x about 2.2 uA at tt
Nu3f fn3 on3 vss vss nmos_lvt l=40n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}   $ foot, stacks with the source to cut leakage of an off leg
Nu3 un3 gn3 fn3 vss nmos_lvt l=40n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nu3v vctrl up un3 vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nu3d dump upb un3 vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nd3h hp3 onb3 vdd vdd pmos_lvt l=40n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}   $ head, stacks with the source to cut leakage of an off leg
Nd3 dp3 gp3 hp3 vdd pmos_lvt l=40n nfin=24 asej={aj(24)} adej={aj(24)} psej={pj(24)} pdej={pj(24)}
Nd3v vctrl dnb dp3 vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
Nd3d dump dn dp3 vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* leg 4 select
Ns4a onb4 icp4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns4b onb4 en vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns4c onb4 icp4 s4 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns4d s4 en vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns4e on4 onb4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ns4f on4 onb4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng4a vbnup on4 gn4 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng4b vbnup onb4 gn4 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng4c gn4 onb4 vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng4d vbp on4 gp4 vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng4e vbp onb4 gp4 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ng4f gp4 on4 vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* leg 4 sources and steering, 16 x about 2.2 uA at tt
Nu4f fn4 on4 vss vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}   $ foot, stacks with the source to cut leakage of an off leg
Nu4 un4 gn4 fn4 vss nmos_lvt l=40n nfin=32 asej={aj(32)} adej={aj(32)} psej={pj(32)} pdej={pj(32)}
Nu4v vctrl up un4 vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nu4d dump upb un4 vss nmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nd4h hp4 onb4 vdd vdd pmos_lvt l=40n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}   $ head, stacks with the source to cut leakage of an off leg
Nd4 dp4 gp4 hp4 vdd pmos_lvt l=40n nfin=48 asej={aj(48)} adej={aj(48)} psej={pj(48)} pdej={pj(48)}
Nd4v vctrl dnb dp4 vdd pmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}
Nd4d dump dn dp4 vdd pmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}

* preset reference
Npi presetb preset vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npj presetb preset vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npt vt presetb vdd vdd pmos_lvt l=20n nfin=16 asej={aj(16)} adej={aj(16)} psej={pj(16)} pdej={pj(16)}   $ wide, so its drop stays near 10 mV
Rtop vt vg {50k*res_scale}
Rbot vg vset {12.5k*res_scale}  $ trim this ratio to move vset
Npd vset vg vt vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}   $ vset sits a scaled PMOS drop below vdd, as the header's mid-span point does
Rload vset vb {20k*res_scale}
Npb vb preset vss vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}

* preset switch
Npn vctrl preset pm vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npp vctrl presetb pm vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npq pm preset vset vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npr pm presetb vset vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nps pm presetb dump vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ holds the middle at dump while off, so the vctrl side sees no voltage
Npu pm preset dump vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* wire loads
Cwrp rp vss {wire_cap}
Cwrh rh vss {wire_cap}
Cwrf rf vss {wire_cap}
Cwrx rx vss {wire_cap}
Cwrn rn vss {wire_cap}
Cwvbnup vbnup vss {wire_cap}
Cwdump dump vss {wire_cap}
Cwasn asn vss {wire_cap}
Cwasp asp vss {wire_cap}
Cwad1 ad1 vss {wire_cap}
Cwad2 ad2 vss {wire_cap}
Cwae1 ae1 vss {wire_cap}
Cwae2 ae2 vss {wire_cap}
Cwaf2 af2 vss {wire_cap}
Cwag2 ag2 vss {wire_cap}
Cwbsn bsn vss {wire_cap}
Cwbsp bsp vss {wire_cap}
Cwbd1 bd1 vss {wire_cap}
Cwbd2 bd2 vss {wire_cap}
Cwbe1 be1 vss {wire_cap}
Cwbe2 be2 vss {wire_cap}
Cwbf2 bf2 vss {wire_cap}
Cwbg2 bg2 vss {wire_cap}
Cwonb0 onb0 vss {wire_cap}
Cwon0 on0 vss {wire_cap}
Cws0 s0 vss {wire_cap}
Cwgn0 gn0 vss {wire_cap}
Cwgp0 gp0 vss {wire_cap}
Cwun0 un0 vss {wire_cap}
Cwdp0 dp0 vss {wire_cap}
Cwfn0 fn0 vss {wire_cap}
Cwhp0 hp0 vss {wire_cap}
Cwonb1 onb1 vss {wire_cap}
Cwon1 on1 vss {wire_cap}
Cws1 s1 vss {wire_cap}
Cwgn1 gn1 vss {wire_cap}
Cwgp1 gp1 vss {wire_cap}
Cwun1 un1 vss {wire_cap}
Cwdp1 dp1 vss {wire_cap}
Cwfn1 fn1 vss {wire_cap}
Cwhp1 hp1 vss {wire_cap}
Cwonb2 onb2 vss {wire_cap}
Cwon2 on2 vss {wire_cap}
Cws2 s2 vss {wire_cap}
Cwgn2 gn2 vss {wire_cap}
Cwgp2 gp2 vss {wire_cap}
Cwun2 un2 vss {wire_cap}
Cwdp2 dp2 vss {wire_cap}
Cwfn2 fn2 vss {wire_cap}
Cwhp2 hp2 vss {wire_cap}
Cwonb3 onb3 vss {wire_cap}
Cwon3 on3 vss {wire_cap}
Cws3 s3 vss {wire_cap}
Cwgn3 gn3 vss {wire_cap}
Cwgp3 gp3 vss {wire_cap}
Cwun3 un3 vss {wire_cap}
Cwdp3 dp3 vss {wire_cap}
Cwfn3 fn3 vss {wire_cap}
Cwhp3 hp3 vss {wire_cap}
Cwonb4 onb4 vss {wire_cap}
Cwon4 on4 vss {wire_cap}
Cws4 s4 vss {wire_cap}
Cwgn4 gn4 vss {wire_cap}
Cwgp4 gp4 vss {wire_cap}
Cwun4 un4 vss {wire_cap}
Cwdp4 dp4 vss {wire_cap}
Cwfn4 fn4 vss {wire_cap}
Cwhp4 hp4 vss {wire_cap}
Cwpresetb presetb vss {wire_cap}
Cwvt vt vss {wire_cap}
Cwvg vg vss {wire_cap}
Cwvset vset vss {wire_cap}
Cwvb vb vss {wire_cap}
Cwpm pm vss {wire_cap}
.ends
