* Flying adder

* junction geometry from the fins: width nfin x 27 nm fin pitch, half the 54 nm gate pitch long
.param fin_pitch=27n gate_pitch=54n
.func aj(nf) {nf*fin_pitch*gate_pitch/2}
.func pj(nf) {2*(nf*fin_pitch+gate_pitch/2)}

* inverters
.subckt fa_inv1 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn y a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends fa_inv1

.subckt fa_inv2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
.ends fa_inv2

.subckt fa_inv3 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nn y a vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
.ends fa_inv3

.subckt fa_inv4 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn y a vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
.ends fa_inv4

.subckt fa_inv6 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Nn y a vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
.ends fa_inv6

* static gates
.subckt fa_nor2 vdd vss a b y
Npa m a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npb y b m vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nna y a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnb y b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw m vss {wire_cap}
.ends fa_nor2

.subckt fa_nor3 vdd vss a b c y
Npa m1 a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npb m2 b m1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npc y c m2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna y a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnb y b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc y c vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
.ends fa_nor3

.subckt fa_nor4 vdd vss a b c d y
Npa m1 a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ one stage from the flops, so an enable settles 2 phase steps after ck3
Npb m2 b m1 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npc m3 c m2 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npd y d m3 vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nna y a vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnb y b vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc y c vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnd y d vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
Cw3 m3 vss {wire_cap}
.ends fa_nor4

* count-zero NOR4 of the phase 0 to 3 enables, with the last input to fall next to the output
.subckt fa_nor4_enable vdd vss a b c d y
Npa m1 a vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ 3 fins, so the enable reaches ph0 in time at ss with doubled wire loads
Npb m2 b m1 vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Npc m3 c m2 vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Npd y d m3 vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nna y a vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins, so the enable also falls in time for the ph0 that must not pass
Nnb y b vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnc y c vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nnd y d vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
Cw3 m3 vss {wire_cap}
.ends fa_nor4_enable

.subckt fa_nand3 vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npb y b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npc y c vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nna m1 a vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnb m2 b m1 vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nnc y c m2 vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
.ends fa_nand3

* pass-gate mux, y = one while sel is high
.subckt fa_mux1 vdd vss sel selb one zero y
Nna y sel one vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa y selb one vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnb y selb zero vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npb y sel zero vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends fa_mux1

* pass-gate XOR, y = a xor sel from a and its complement
.subckt fa_xor vdd vss a ab sel selb y
Nna y sel ab vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npa y selb ab vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnb y selb a vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npb y sel a vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends fa_xor

* C2MOS flop, s takes d at the rising edge of ck
.subckt fa_flop vdd vss d ck ckb s
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np2 m ck a vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn2 m ckb b vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn1 b d vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np3 e m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4 s ckb e vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn4 s ck f vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn3 f m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw1 a vss {wire_cap}
Cw2 m vss {wire_cap}
Cw3 b vss {wire_cap}
Cw4 e vss {wire_cap}
Cw5 f vss {wire_cap}
.ends fa_flop

* C2MOS flop cleared while rstn is low
.subckt fa_flop_clear vdd vss d ck ckb s rstn
Np0 a rstn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np2 m ck a vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn2 m ckb b vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn1 b d c vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn0 c rstn vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np3 e m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4 s ckb e vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn4 s ck f vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn3 f m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw1 a vss {wire_cap}
Cw2 m vss {wire_cap}
Cw3 b vss {wire_cap}
Cw4 c vss {wire_cap}
Cw5 e vss {wire_cap}
Cw6 f vss {wire_cap}
.ends fa_flop_clear

* C2MOS flop set while rst is high
.subckt fa_flop_set vdd vss d ck ckb s rst
Np0 c rst vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins in the three-high PMOS stack, so count B's master reaches the rail before ck3 at ss
Np1 a d c vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np2 m ck a vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn2 m ckb b vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn1 b d vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn0 b rst vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np3 e m vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4 s ckb e vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn4 s ck f vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn3 f m vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Cw1 a vss {wire_cap}
Cw2 m vss {wire_cap}
Cw3 b vss {wire_cap}
Cw4 c vss {wire_cap}
Cw5 e vss {wire_cap}
Cw6 f vss {wire_cap}
.ends fa_flop_set

* C2MOS flop set while rst is high, with a 2-fin slave for a heavy output
.subckt fa_flop_set_drive vdd vss d ck ckb s rst
Np0 c rst vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np1 a d c vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np2 m ck a vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn2 m ckb b vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn1 b d vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn0 b rst vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np3 e m vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins, so commit reaches the write decision well before ck7 at ss
Np4 s ckb e vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn4 s ck f vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn3 f m vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw1 a vss {wire_cap}
Cw2 m vss {wire_cap}
Cw3 b vss {wire_cap}
Cw4 c vss {wire_cap}
Cw5 e vss {wire_cap}
Cw6 f vss {wire_cap}
.ends fa_flop_set_drive

* static master-slave flop for asynchronous inputs
.subckt fa_sync_flop vdd vss d ck ckb q
* master, open while ck is low
Nmn m ckb d vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nmp m ck d vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins against 1 in the feedback, so the pair regenerates in a few ps
Nmin mb m vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nfp1 fp mb vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfp2 m ckb fp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfn2 m ck fn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nfn1 fn mb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* slave, open while ck is high
Nsn s ck mb vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nsp s ckb mb vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nsip q s vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nsin q s vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ngp1 gp q vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngp2 s ck gp vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngn2 s ckb gn vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngn1 gn q vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

Cw1 m vss {wire_cap}
Cw2 mb vss {wire_cap}
Cw3 fp vss {wire_cap}
Cw4 fn vss {wire_cap}
Cw5 s vss {wire_cap}
Cw6 gp vss {wire_cap}
Cw7 gn vss {wire_cap}
.ends fa_sync_flop

* state bits, each a flop with a complement and a buffered copy
.subckt fa_state_bit vdd vss d ck ckb s sb q
Xflop vdd vss d ck ckb s fa_flop
Xcomplement vdd vss s sb fa_inv1
Xcopy vdd vss sb q fa_inv1
.ends fa_state_bit

.subckt fa_state_bit_clear vdd vss d ck ckb s sb q rstn
Xflop vdd vss d ck ckb s rstn fa_flop_clear
Xcomplement vdd vss s sb fa_inv1
Xcopy vdd vss sb q fa_inv1
.ends fa_state_bit_clear

.subckt fa_state_bit_set vdd vss d ck ckb s sb q rst
Xflop vdd vss d ck ckb s rst fa_flop_set
Xcomplement vdd vss s sb fa_inv1
Xcopy vdd vss sb q fa_inv1
.ends fa_state_bit_set

* word latches, holding the complement of the bit on w
.subckt fa_word_latch_clear vdd vss src wen wenb bit rstn
Ntn w wen src vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins, so the write wins against the keeper at ss
Ntp w wenb src vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Xout vdd vss w bit fa_inv2
Nkp w bit vdd vdd pmos_lvt l=60n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ keeper at 3x length
Nkn w bit vss vss nmos_lvt l=60n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr w rstn vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw w vss {wire_cap}
.ends fa_word_latch_clear

.subckt fa_word_latch_set vdd vss src wen wenb bit rst
Ntn w wen src vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Ntp w wenb src vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Xout vdd vss w bit fa_inv2
Nkp w bit vdd vdd pmos_lvt l=60n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nkn w bit vss vss nmos_lvt l=60n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nr w rst vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw w vss {wire_cap}
.ends fa_word_latch_set

* phase input, the same load on every phase
.subckt fa_phase_input vdd vss ph x y
* x times both paths' edges of this phase, so it is drawn as two 1-fin units whose offsets average
Xfirst1 vdd vss ph x fa_inv1
Xfirst2 vdd vss ph x fa_inv1
Xsecond vdd vss x y fa_inv1
.ends fa_phase_input

* controller clock driver
.subckt fa_clock_driver vdd vss y ckb ck
Nbp ckb y vdd vdd pmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}   $ a light tap on y, which also clocks the enable latches
Nbn ckb y vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Ndp ck ckb vdd vdd pmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}   $ about 40 fins of flop and latch clocks
Ndn ck ckb vss vss nmos_lvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
.ends fa_clock_driver

* q - 1 from f5..f3
.subckt fa_count_word vdd vss f3 f4 f5 fb3 fb4 fb5 nq0 nq1 nq2
Xq0 vdd vss fb3 nq0 fa_inv2
Xq1 vdd vss fb4 f4 f3 fb3 tq1 fa_xor
Xq1d vdd vss tq1 nq1 fa_inv2
Xborrow vdd vss f4 f3 q2b fa_nor2
Xborrowb vdd vss q2b q2bb fa_inv1
Xq2 vdd vss f5 fb5 q2b q2bb tq2 fa_xor
Xq2d vdd vss tq2 nq2 fa_inv2
Cw1 tq1 vss {wire_cap}
Cw2 q2b vss {wire_cap}
Cw3 q2bb vss {wire_cap}
Cw4 tq2 vss {wire_cap}
.ends fa_count_word

* high time f6..f1 - d2..d0, complemented
.subckt fa_high_time vdd vss f1 f2 f3 f4 f5 f6 fb1 fb2 fb3 fb4 fb5 fb6 d0 d1 d2 db0 db1 db2 nh0 nh1 nh2 nh3 nh4 nh5
Xh0 vdd vss f1 fb1 d0 db0 th0 fa_xor
Xbo1 vdd vss f1 db0 bo1 fa_nor2
Xbo1b vdd vss bo1 bo1b fa_inv1

Xt1 vdd vss f2 fb2 d1 db1 t1 fa_xor
Xt1b vdd vss t1 t1b fa_inv1
Xh1 vdd vss bo1 bo1b t1 t1b th1 fa_xor
Xbo2 vdd vss t1 t1b d1 bo1 bo2 fa_mux1
Xbo2b vdd vss bo2 bo2b fa_inv1

Xt2 vdd vss f3 fb3 d2 db2 t2 fa_xor
Xt2b vdd vss t2 t2b fa_inv1
Xh2 vdd vss bo2 bo2b t2 t2b th2 fa_xor
Xbo3 vdd vss t2 t2b d2 bo2 bo3 fa_mux1
Xbo3b vdd vss bo3 bo3b fa_inv1

Xh3 vdd vss f4 fb4 bo3 bo3b th3 fa_xor
Xbo4 vdd vss f4 bo3b bo4 fa_nor2
Xbo4b vdd vss bo4 bo4b fa_inv1
Xh4 vdd vss f5 fb5 bo4 bo4b th4 fa_xor
Xbo5 vdd vss f5 bo4b bo5 fa_nor2
Xbo5b vdd vss bo5 bo5b fa_inv1
Xh5 vdd vss f6 fb6 bo5 bo5b th5 fa_xor

* static drivers, so no latch is written through pass gates
Xd0 vdd vss th0 nh0 fa_inv2
Xd1 vdd vss th1 nh1 fa_inv2
Xd2 vdd vss th2 nh2 fa_inv2
Xd3 vdd vss th3 nh3 fa_inv2
Xd4 vdd vss th4 nh4 fa_inv2
Xd5 vdd vss th5 nh5 fa_inv2

Cw1 th0 vss {wire_cap}
Cw2 th1 vss {wire_cap}
Cw3 th2 vss {wire_cap}
Cw4 th3 vss {wire_cap}
Cw5 th4 vss {wire_cap}
Cw6 th5 vss {wire_cap}
Cw7 bo1 vss {wire_cap}
Cw8 bo1b vss {wire_cap}
Cw9 t1 vss {wire_cap}
Cw10 t1b vss {wire_cap}
Cw11 bo2 vss {wire_cap}
Cw12 bo2b vss {wire_cap}
Cw13 t2 vss {wire_cap}
Cw14 t2b vss {wire_cap}
Cw15 bo3 vss {wire_cap}
Cw16 bo3b vss {wire_cap}
Cw17 bo4 vss {wire_cap}
Cw18 bo4b vss {wire_cap}
Cw19 bo5 vss {wire_cap}
Cw20 bo5b vss {wire_cap}
.ends fa_high_time

* adder, s = a + l in three bits and hi = h + carry
.subckt fa_adder vdd vss a0 a1 a2 ab0 ab1 ab2 l0 l1 l2 lb0 lb1 lb2 h0 h1 h2 hb0 hb1 hb2 s0 s1 s2 hi0 hi1 hi2
Xs0 vdd vss a0 ab0 l0 lb0 s0 fa_xor
Xc1 vdd vss ab0 lb0 c1 fa_nor2
Xc1b vdd vss c1 c1b fa_inv1

Xp1 vdd vss a1 ab1 l1 lb1 p1 fa_xor
Xp1b vdd vss p1 p1b fa_inv1
Xs1 vdd vss p1 p1b c1 c1b s1 fa_xor
Xc2 vdd vss p1 p1b c1 a1 c2 fa_mux1
Xc2b vdd vss c2 c2b fa_inv1

Xp2 vdd vss a2 ab2 l2 lb2 p2 fa_xor
Xp2b vdd vss p2 p2b fa_inv1
Xs2 vdd vss p2 p2b c2 c2b s2 fa_xor
Xc3 vdd vss p2 p2b c2 a2 c3 fa_mux1
Xc3b vdd vss c3 c3b fa_inv1

Xhi0 vdd vss h0 hb0 c3 c3b hi0 fa_xor
Xk1 vdd vss hb0 c3b k1 fa_nor2
Xk1b vdd vss k1 k1b fa_inv1
Xhi1 vdd vss h1 hb1 k1 k1b hi1 fa_xor
Xk2 vdd vss hb1 k1b k2 fa_nor2
Xk2b vdd vss k2 k2b fa_inv1
Xhi2 vdd vss h2 hb2 k2 k2b hi2 fa_xor

Cw1 c1 vss {wire_cap}
Cw2 c1b vss {wire_cap}
Cw3 p1 vss {wire_cap}
Cw4 p1b vss {wire_cap}
Cw5 c2 vss {wire_cap}
Cw6 c2b vss {wire_cap}
Cw7 p2 vss {wire_cap}
Cw8 p2b vss {wire_cap}
Cw9 c3 vss {wire_cap}
Cw10 c3b vss {wire_cap}
Cw11 k1 vss {wire_cap}
Cw12 k1b vss {wire_cap}
Cw13 k2 vss {wire_cap}
Cw14 k2b vss {wire_cap}
.ends fa_adder

* count down by one
.subckt fa_count_down vdd vss c0 c1 c2 cb0 cb1 cb2 dec1 dec2 n01 o01
Xlow vdd vss c1 c0 n01 fa_nor2
Xlowb vdd vss n01 o01 fa_inv1
Xd1 vdd vss cb1 c1 c0 cb0 dec1 fa_xor
Xd2 vdd vss c2 cb2 n01 o01 dec2 fa_xor
.ends fa_count_down

* phase enables of one path, straight from the flop nodes
.subckt fa_phase_decode vdd vss s0 s1 s2 sb0 sb1 sb2 c0 c1 c2 pre0 pre1 pre2 pre3 u0 u1
Xe0 vdd vss s1 s0 pre0 fa_nor2
Xe1 vdd vss s1 sb0 pre1 fa_nor2
Xe2 vdd vss sb1 s0 pre2 fa_nor2
Xe3 vdd vss sb1 sb0 pre3 fa_nor2
* Count bit 0 is the last input to fall as a count reaches phase 0, so it drives the PMOS
* next to the output, under a stack that is already charged.
Xlow vdd vss s2 c2 c1 c0 u0 fa_nor4_enable
Xhigh vdd vss c0 c1 c2 sb2 u1 fa_nor4
.ends fa_phase_decode

* enable hold latch, open while ck is low
.subckt fa_hold_latch vdd vss d ck ckb q
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np2 l ck a vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn2 l ckb b vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn1 b d vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Xout vdd vss l q fa_inv1
Cw1 a vss {wire_cap}
Cw2 l vss {wire_cap}
Cw3 b vss {wire_cap}
.ends fa_hold_latch

* phase gate, passes one edge of its phase in the enabled cycle onto the merge node
.subckt fa_phase_gate vdd vss a b x y merge
* enable latch, open while the phase is low
Npa pa a vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npb pa b vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Npc l y pa vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nnc l x nb vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ phase on top, so an enable that moves while the latch is closed cannot reach l
Nnb nb b nc vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ the late enable in the middle, with the node below it already discharged
Nna nc a vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* Complete the capture once the gate passes its phase. At ss the count-zero enable arrives so
* late that the phase can close the latch with l still at 0.2 to 0.3 V, which leaves the gate
* half on and its edge up to 0.75 steps late.
Nfb l g vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* gate, rises on x falling, so every phase passes the same two stages
* The edge-setting devices are drawn as two 1-fin units each, so their offsets average.
Ngp1 gm1 l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngp2 g x gm1 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngp3 gm2 l vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngp4 g x gm2 vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngn1 g l vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Ngn2 g x vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* pull-down onto the shared merge node
Nm1 merge g vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nm2 merge g vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

Cw1 pa vss {wire_cap}
Cw2 l vss {wire_cap}
Cw3 nb vss {wire_cap}
Cw4 nc vss {wire_cap}
Cw5 gm1 vss {wire_cap}
Cw6 gm2 vss {wire_cap}
Cw7 g vss {wire_cap}
.ends fa_phase_gate

* merge load and toggle clock driver
* Only the rising clock times an edge, so the driver's pull-up is wider than its pull-down.
.subckt fa_merge vdd vss merge k
Nload merge vss vdd vdd pmos_lvt l=60n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ weak load at 3x length, which draws current only while a pulse passes
Np_drive1 k merge vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins for the 48-fin clock load
Nn_drive1 k merge vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_drive2 k merge vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_drive2 k merge vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
.ends fa_merge

* TSPC flop whose output is the complement of d at the rising edge of ck
.subckt fa_toggle vdd vss d ck q
Np1 a d vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np2 x ck a vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn1 x d vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Np3 y ck vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

* clock to output in parallel units, so their offsets average
* A rising output passes y first and times the adder's falling edge, and a falling output times
* its rising edge. y and the four stack nodes below it each carry a wire load, so the units that
* pull y down are 4 fins wide and the two stacks that pull the output down 2 fins. With 1-fin
* units the rising output slowed by 1.9 ps more than the falling one from 0.15 to 0.30 fF of wire.
Nn2a y x b1 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}   $ 4 fins for y and its four loaded stack nodes
Nn3a b1 ck vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn2b y x b2 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn3b b2 ck vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn2c y x b3 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn3c b3 ck vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn2d y x b4 vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Nn3d b4 ck vss vss nmos_lvt l=20n nfin=4 asej={aj(4)} adej={aj(4)} psej={pj(4)} pdej={pj(4)}
Np4a q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4b q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4c q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4d q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4e q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4f q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4g q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np4h q y vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Nn4a q ck c1 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}   $ 2 fins, which sets the rising output's delay against the falling one's
Nn5a c1 y vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn4b q ck c2 vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn5b c2 y vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}

Cw1 a vss {wire_cap}
Cw2 x vss {wire_cap}
Cw3 y vss {wire_cap}
Cw4 b1 vss {wire_cap}
Cw5 b2 vss {wire_cap}
Cw6 b3 vss {wire_cap}
Cw7 b4 vss {wire_cap}
Cw8 c1 vss {wire_cap}
Cw9 c2 vss {wire_cap}
.ends fa_toggle

* gate load equal to a toggle's d input
.subckt fa_toggle_load vdd vss a
Np t a vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn t a vss vss nmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Cw t vss {wire_cap}
.ends fa_toggle_load

* output XOR unit, a NAND of two NANDs, so each output edge passes one NMOS stack and one PMOS
.subckt fa_xor_unit vdd vss a ab b bb y
* first level, a and bb, on top of the output stack
* A falling B input raises m through one PMOS and charges the stack node below it as well, which
* made the falling output the load-sensitive one, so the pull-ups are 6 fins.
Np1a m1 a vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}   $ as wide as B's, so every XOR input has the same load
Np1b m1 bb vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}   $ B's input, which raises m1 and s1 together
Nn1a m1 a s1 vss nmos_lvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}   $ A's input on top, where it switches the rising output
Nn1b s1 bb vss vss nmos_lvt l=20n nfin=5 asej={aj(5)} adej={aj(5)} psej={pj(5)} pdej={pj(5)}

* first level, ab and b, below in the output stack
Np2a m2 ab vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}
Np2b m2 b vdd vdd pmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}   $ B's input, which raises m2 and s2 together
Nn2a m2 ab s2 vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}   $ one fin more than the upper half, whose output device turns off first
Nn2b s2 b vss vss nmos_lvt l=20n nfin=6 asej={aj(6)} adej={aj(6)} psej={pj(6)} pdej={pj(6)}

* output NAND
Npo1 y m1 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Npo2 y m2 vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nno1 y m1 so vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}
Nno2 so m2 vss vss nmos_lvt l=20n nfin=3 asej={aj(3)} adej={aj(3)} psej={pj(3)} pdej={pj(3)}

Cw1 m1 vss {wire_cap}
Cw2 m2 vss {wire_cap}
Cw3 s1 vss {wire_cap}
Cw4 s2 vss {wire_cap}
Cw5 so vss {wire_cap}
.ends fa_xor_unit

* output XOR of the two paths, two units side by side
* The second unit takes both inputs complemented, so its output stack has the other half on
* top. An edge through the bottom device also moves the stack's middle node, which cost 3 ps
* at ss on every other period with both units alike.
.subckt fa_output_xor vdd vss a ab b bb y
Xunit1 vdd vss a ab b bb y fa_xor_unit
Xunit2 vdd vss ab a bb b y fa_xor_unit
.ends fa_output_xor

* one path, from the phase enables to the XOR drivers
.subckt fa_path vdd vss ck3 ck7 rst rstn x0 x1 x2 x3 x4 x5 x6 x7 y0 y1 y2 y3 y4 y5 y6 y7
+ s0 s1 s2 sb0 sb1 sb2 c0 c1 c2 dq dv zq zqb iq iqb
Xdecode vdd vss s0 s1 s2 sb0 sb1 sb2 c0 c1 c2 pre0 pre1 pre2 pre3 u0 u1 fa_phase_decode

* enables of ph4..ph7, held while ph3 is high, because those phases rise while the decode settles
Xhold0 vdd vss pre0 ck3 ck7 held0 fa_hold_latch
Xhold1 vdd vss pre1 ck3 ck7 held1 fa_hold_latch
Xhold2 vdd vss pre2 ck3 ck7 held2 fa_hold_latch
Xhold3 vdd vss pre3 ck3 ck7 held3 fa_hold_latch
Xhold4 vdd vss u1 ck3 ck7 heldu1 fa_hold_latch

* phase gates on one merge node
Xgate0 vdd vss pre0 u0 x0 y0 merge fa_phase_gate
Xgate1 vdd vss pre1 u0 x1 y1 merge fa_phase_gate
Xgate2 vdd vss pre2 u0 x2 y2 merge fa_phase_gate
Xgate3 vdd vss pre3 u0 x3 y3 merge fa_phase_gate
Xgate4 vdd vss held0 heldu1 x4 y4 merge fa_phase_gate
Xgate5 vdd vss held1 heldu1 x5 y5 merge fa_phase_gate
Xgate6 vdd vss held2 heldu1 x6 y6 merge fa_phase_gate
Xgate7 vdd vss held3 heldu1 x7 y7 merge fa_phase_gate
Xmerge vdd vss merge k fa_merge

* toggles, one cleared and one set in reset, so both polarities switch together
Xtq vdd vss dq k zq fa_toggle
Xtv vdd vss dv k zqb fa_toggle
Nqr zq rst vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}   $ reset holds while the clock is low
Nvr zqb rstn vdd vdd pmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

* XOR drivers, in units
* Path A's rising driver output and path B's falling one time the output edges. The pull-ups are
* 2 fins, which moves the rising output 4.5 ps earlier at tt with little change in its wire-load
* sensitivity, and centres the duty.
Np_iq1 iqb zq vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iq1 iqb zq vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iq2 iqb zq vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iq2 iqb zq vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iq3 iqb zq vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iq3 iqb zq vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iq4 iqb zq vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iq4 iqb zq vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iv1 iq zqb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iv1 iq zqb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iv2 iq zqb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iv2 iq zqb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iv3 iq zqb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iv3 iq zqb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}
Np_iv4 iq zqb vdd vdd pmos_lvt l=20n nfin=2 asej={aj(2)} adej={aj(2)} psej={pj(2)} pdej={pj(2)}
Nn_iv4 iq zqb vss vss nmos_lvt l=20n nfin=1 asej={aj(1)} adej={aj(1)} psej={pj(1)} pdej={pj(1)}

Cw1 pre0 vss {wire_cap}
Cw2 pre1 vss {wire_cap}
Cw3 pre2 vss {wire_cap}
Cw4 pre3 vss {wire_cap}
Cw5 u0 vss {wire_cap}
Cw6 u1 vss {wire_cap}
Cw7 held0 vss {wire_cap}
Cw8 held1 vss {wire_cap}
Cw9 held2 vss {wire_cap}
Cw10 held3 vss {wire_cap}
Cw11 heldu1 vss {wire_cap}
Cw12 merge vss {wire_cap}
Cw13 k vss {wire_cap}
.ends fa_path

.subckt fa vdd vss rstb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 load ack clk
* phase inputs
Xin0 vdd vss ph0 x0 y0 fa_phase_input
Xin1 vdd vss ph1 x1 y1 fa_phase_input
Xin2 vdd vss ph2 x2 y2 fa_phase_input
Xin3 vdd vss ph3 x3 y3 fa_phase_input
Xin4 vdd vss ph4 x4 y4 fa_phase_input
Xin5 vdd vss ph5 x5 y5 fa_phase_input
Xin6 vdd vss ph6 x6 y6 fa_phase_input
Xin7 vdd vss ph7 x7 y7 fa_phase_input

* controller clocks, ck3 rising once a VCO cycle and ck7 its complement
Xclock3 vdd vss y3 ckb3 ck3 fa_clock_driver
Xclock7 vdd vss y7 ckb7 ck7 fa_clock_driver

* reset synchroniser
Xreset1 vdd vss rstb ck3 ck7 rs1 fa_sync_flop
Xreset2 vdd vss rs1 ck3 ck7 rs2 fa_sync_flop
Xrst vdd vss rs2 rst fa_inv2
Xrstn vdd vss rst rstn fa_inv2

* input words
Xf0 vdd vss f0 fb0 fa_inv2
Xf1 vdd vss f1 fb1 fa_inv2
Xf2 vdd vss f2 fb2 fa_inv2
Xf3 vdd vss f3 fb3 fa_inv1
Xf4 vdd vss f4 fb4 fa_inv1
Xf5 vdd vss f5 fb5 fa_inv1
Xf6 vdd vss f6 fb6 fa_inv1
Xd0 vdd vss d0 db0 fa_inv1
Xd1 vdd vss d1 db1 fa_inv1
Xd2 vdd vss d2 db2 fa_inv1
Xcount vdd vss f3 f4 f5 fb3 fb4 fb5 nq0 nq1 nq2 fa_count_word
Xhigh vdd vss f1 f2 f3 f4 f5 f6 fb1 fb2 fb3 fb4 fb5 fb6 d0 d1 d2 db0 db1 db2 nh0 nh1 nh2 nh3 nh4 nh5 fa_high_time

* high time from the pins, for path B at a commit that writes
Xhp0 vdd vss nh0 hp0 fa_inv1
Xhp1 vdd vss nh1 hp1 fa_inv1
Xhp2 vdd vss nh2 hp2 fa_inv1
Xhp3 vdd vss nh3 hp3 fa_inv1
Xhp4 vdd vss nh4 hp4 fa_inv1
Xhp5 vdd vss nh5 hp5 fa_inv1

* load synchroniser and registered write decision
* The decision flop is the second synchroniser stage. It samples on ck7, in the middle of
* the commit cycle, so it never changes while commit does.
Xsync vdd vss load ck3 ck7 ls fa_sync_flop
Xsyncb vdd vss ls lsb fa_inv1
Xpend vdd vss ls lsb akq akb pend fa_xor
Xdecide vdd vss rstn pend commit wdn fa_nand3
Xdecideb vdd vss wdn wd fa_inv1
Xwrite vdd vss wd ck7 ck3 wrq fa_sync_flop
Xwsel vdd vss wrq wsel fa_inv3
Xwen vdd vss wsel wen fa_inv6   $ wen and wenb each drive 24 fins of write gates and six muxes
Xwenb vdd vss wen wenb fa_inv6

* ack, toggled as the write ends and loaded from the synchroniser in reset
Xacktoggle vdd vss akq akb wen wenb akn fa_xor
Xackreset vdd vss rst rstn ls akn akd fa_mux1
Xack vdd vss akd ck7 ck3 aks fa_flop
Xackb vdd vss aks akb fa_inv1
Xackq vdd vss akb akq fa_inv1
Xackout vdd vss akb ack fa_inv2

* word latches, open while the write decision is high
Xr0 vdd vss fb0 wen wenb rw0 rstn fa_word_latch_clear
Xr1 vdd vss fb1 wen wenb rw1 rstn fa_word_latch_clear
Xr2 vdd vss fb2 wen wenb rw2 rstn fa_word_latch_clear
Xq0 vdd vss nq0 wen wenb qw0 rst fa_word_latch_set
Xq1 vdd vss nq1 wen wenb qw1 rstn fa_word_latch_clear
Xq2 vdd vss nq2 wen wenb qw2 rstn fa_word_latch_clear
Xh0 vdd vss nh0 wen wenb hw0 rstn fa_word_latch_clear
Xh1 vdd vss nh1 wen wenb hw1 rstn fa_word_latch_clear
Xh2 vdd vss nh2 wen wenb hw2 rstn fa_word_latch_clear
Xh3 vdd vss nh3 wen wenb hw3 rst fa_word_latch_set
Xh4 vdd vss nh4 wen wenb hw4 rstn fa_word_latch_clear
Xh5 vdd vss nh5 wen wenb hw5 rstn fa_word_latch_clear

* controller state, reset to select A 0, count A 1, count B 7 and commit
Xsa0 vdd vss san0 ck3 ck7 sas0 sab0 sa0 rstn fa_state_bit_clear
Xsa1 vdd vss san1 ck3 ck7 sas1 sab1 sa1 rstn fa_state_bit_clear
Xsa2 vdd vss san2 ck3 ck7 sas2 sab2 sa2 rstn fa_state_bit_clear
Xca0 vdd vss can0 ck3 ck7 cas0 cab0 ca0 rst fa_state_bit_set
Xca1 vdd vss can1 ck3 ck7 cas1 cab1 ca1 rstn fa_state_bit_clear
Xca2 vdd vss can2 ck3 ck7 cas2 cab2 ca2 rstn fa_state_bit_clear
Xsb0 vdd vss sbn0 ck3 ck7 sbs0 sbb0 sb0 fa_state_bit
Xsb1 vdd vss sbn1 ck3 ck7 sbs1 sbb1 sb1 fa_state_bit
Xsb2 vdd vss sbn2 ck3 ck7 sbs2 sbb2 sb2 fa_state_bit
Xcb0 vdd vss cbn0 ck3 ck7 cbs0 cbb0 cb0 rst fa_state_bit_set
Xcb1 vdd vss cbn1 ck3 ck7 cbs1 cbb1 cb1 rst fa_state_bit_set
Xcb2 vdd vss cbn2 ck3 ck7 cbs2 cbb2 cb2 rst fa_state_bit_set

* count decrements and count A zero
Xdowna vdd vss ca0 ca1 ca2 cab0 cab1 cab2 deca1 deca2 n01a o01a fa_count_down
Xdownb vdd vss cb0 cb1 cb2 cbb0 cbb1 cbb2 decb1 decb2 n01b o01b fa_count_down
* Decode count A zero from the complements in one NAND3. Through the decrement's NOR2 it
* came so late at ss with doubled wire loads that the commit flop missed its edge.
Xzero vdd vss cab2 cab1 cab0 zab fa_nand3
Xzerob vdd vss zab za fa_inv1

* commit, registered from the next count A, because a decode of the count flops came too late at ss
Xcanb vdd vss can0 canb0 fa_inv1
Xcommitnext vdd vss canb0 can1 can2 cmd fa_nor3
Xcommitflop vdd vss cmd ck3 ck7 crs rst fa_flop_set_drive
Xcommitb vdd vss crs commitb fa_inv3
Xcommit vdd vss commitb commit fa_inv4   $ selects path B's six pass-gate muxes and feeds the write decision

* step adder of path A, select A + r and (q - 1) + carry, straight from the word latches
* It has no operand select, so it settles in the cycles before the A edge. Shared with the
* commit's sum, it settled only 5 ps before ck3 at ss when select 7 + r carried into q - 1.
Xrwb0 vdd vss rw0 rwb0 fa_inv1
Xrwb1 vdd vss rw1 rwb1 fa_inv1
Xrwb2 vdd vss rw2 rwb2 fa_inv1
Xqwb0 vdd vss qw0 qwb0 fa_inv1
Xqwb1 vdd vss qw1 qwb1 fa_inv1
Xqwb2 vdd vss qw2 qwb2 fa_inv1
Xstep vdd vss sa0 sa1 sa2 sab0 sab1 sab2 rw0 rw1 rw2 rwb0 rwb1 rwb2 qw0 qw1 qw2 qwb0 qwb1 qwb2
+ s0 s1 s2 hi0 hi1 hi2 fa_adder

* copy of select A for path B's adders
* The step adder keeps the flops' own copy to itself. With all three adders on that copy, it
* rose 5.6 steps after ck3 at ss, and select B missed the commit edge that follows an A edge.
Xscb0 vdd vss sas0 scb0 fa_inv1
Xscb1 vdd vss sas1 scb1 fa_inv1
Xscb2 vdd vss sas2 scb2 fa_inv1
Xscq0 vdd vss scb0 scq0 fa_inv1
Xscq1 vdd vss scb1 scq1 fa_inv1
Xscq2 vdd vss scb2 scq2 fa_inv1

* commit adder of path B, select A + high from the word latches
Xhwb0 vdd vss hw0 hwb0 fa_inv1
Xhwb1 vdd vss hw1 hwb1 fa_inv1
Xhwb2 vdd vss hw2 hwb2 fa_inv1
Xhwb3 vdd vss hw3 hwb3 fa_inv1
Xhwb4 vdd vss hw4 hwb4 fa_inv1
Xhwb5 vdd vss hw5 hwb5 fa_inv1
Xsum vdd vss scq0 scq1 scq2 scb0 scb1 scb2 hw0 hw1 hw2 hwb0 hwb1 hwb2 hw3 hw4 hw5 hwb3 hwb4 hwb5
+ hs0 hs1 hs2 hh0 hh1 hh2 fa_adder

* pin adder, select A + high from the pins, settled long before the commit
Xpins vdd vss scq0 scq1 scq2 scb0 scb1 scb2 hp0 hp1 hp2 nh0 nh1 nh2 hp3 hp4 hp5 nh3 nh4 nh5
+ ps0 ps1 ps2 phi0 phi1 phi2 fa_adder

* next state of path A
Xma0 vdd vss za zab s0 sa0 san0 fa_mux1
Xma1 vdd vss za zab s1 sa1 san1 fa_mux1
Xma2 vdd vss za zab s2 sa2 san2 fa_mux1
Xna0 vdd vss za zab hi0 cab0 can0 fa_mux1
Xna1 vdd vss za zab hi1 deca1 can1 fa_mux1
Xna2 vdd vss za zab hi2 deca2 can2 fa_mux1

* next state of path B, loaded from A at each commit
Xbs0 vdd vss wen wenb ps0 hs0 bs0 fa_mux1
Xbs1 vdd vss wen wenb ps1 hs1 bs1 fa_mux1
Xbs2 vdd vss wen wenb ps2 hs2 bs2 fa_mux1
Xbh0 vdd vss wen wenb phi0 hh0 bh0 fa_mux1
Xbh1 vdd vss wen wenb phi1 hh1 bh1 fa_mux1
Xbh2 vdd vss wen wenb phi2 hh2 bh2 fa_mux1
Xmb0 vdd vss commit commitb bs0 sb0 sbn0 fa_mux1
Xmb1 vdd vss commit commitb bs1 sb1 sbn1 fa_mux1
Xmb2 vdd vss commit commitb bs2 sb2 sbn2 fa_mux1
Xnb0 vdd vss commit commitb bh0 cbb0 cbn0 fa_mux1
Xnb1 vdd vss commit commitb bh1 decb1 cbn1 fa_mux1
Xnb2 vdd vss commit commitb bh2 decb2 cbn2 fa_mux1

* paths; B toggles on its own state, and A takes the complement of B's state at each A edge
* B fires at least eight steps before the next A edge, so A samples a still state, and a lost
* or extra edge on either path is gone after the next A edge. B never samples A, because at
* H = 1 A is still switching at the B edge.
Xpatha vdd vss ck3 ck7 rst rstn x0 x1 x2 x3 x4 x5 x6 x7 y0 y1 y2 y3 y4 y5 y6 y7
+ sas0 sas1 sas2 sab0 sab1 sab2 cas0 cas1 cas2 zbq ibqb zaq zaqb iaq iaqb fa_path
Xpathb vdd vss ck3 ck7 rst rstn x0 x1 x2 x3 x4 x5 x6 x7 y0 y1 y2 y3 y4 y5 y6 y7
+ sbs0 sbs1 sbs2 sbb0 sbb1 sbb2 cbs0 cbs1 cbs2 zbq ibqb zbq zbqb ibq ibqb fa_path

* dummy loads, so every toggle output and XOR input carries two toggle inputs
Xbalance1 vdd vss zaq fa_toggle_load
Xbalance2 vdd vss zaq fa_toggle_load
Xbalance3 vdd vss zaqb fa_toggle_load
Xbalance4 vdd vss zaqb fa_toggle_load
Xbalance5 vdd vss zbqb fa_toggle_load
Xbalance6 vdd vss zbqb fa_toggle_load
Xbalance7 vdd vss iaq fa_toggle_load
Xbalance8 vdd vss iaq fa_toggle_load
Xbalance9 vdd vss iaqb fa_toggle_load
Xbalance10 vdd vss iaqb fa_toggle_load
Xbalance11 vdd vss ibq fa_toggle_load
Xbalance12 vdd vss ibq fa_toggle_load

* output
Xxor vdd vss iaq iaqb ibq ibqb clk fa_output_xor

* wire loads
Cw1 x0 vss {wire_cap}
Cw2 y0 vss {wire_cap}
Cw3 x1 vss {wire_cap}
Cw4 y1 vss {wire_cap}
Cw5 x2 vss {wire_cap}
Cw6 y2 vss {wire_cap}
Cw7 x3 vss {wire_cap}
Cw8 y3 vss {wire_cap}
Cw9 x4 vss {wire_cap}
Cw10 y4 vss {wire_cap}
Cw11 x5 vss {wire_cap}
Cw12 y5 vss {wire_cap}
Cw13 x6 vss {wire_cap}
Cw14 y6 vss {wire_cap}
Cw15 x7 vss {wire_cap}
Cw16 y7 vss {wire_cap}
Cw17 ckb3 vss {wire_cap}
Cw18 ck3 vss {wire_cap}
Cw19 ckb7 vss {wire_cap}
Cw20 ck7 vss {wire_cap}
Cw21 rs1 vss {wire_cap}
Cw22 rs2 vss {wire_cap}
Cw23 rst vss {wire_cap}
Cw24 rstn vss {wire_cap}
Cw25 fb0 vss {wire_cap}
Cw26 fb1 vss {wire_cap}
Cw27 fb2 vss {wire_cap}
Cw28 fb3 vss {wire_cap}
Cw29 fb4 vss {wire_cap}
Cw30 fb5 vss {wire_cap}
Cw31 fb6 vss {wire_cap}
Cw32 db0 vss {wire_cap}
Cw33 db1 vss {wire_cap}
Cw34 db2 vss {wire_cap}
Cw35 nq0 vss {wire_cap}
Cw36 nq1 vss {wire_cap}
Cw37 nq2 vss {wire_cap}
Cw38 nh0 vss {wire_cap}
Cw39 nh1 vss {wire_cap}
Cw40 nh2 vss {wire_cap}
Cw41 nh3 vss {wire_cap}
Cw42 nh4 vss {wire_cap}
Cw43 nh5 vss {wire_cap}
Cw44 hp0 vss {wire_cap}
Cw45 hp1 vss {wire_cap}
Cw46 hp2 vss {wire_cap}
Cw47 hp3 vss {wire_cap}
Cw48 hp4 vss {wire_cap}
Cw49 hp5 vss {wire_cap}
Cw50 s1 vss {wire_cap}
Cw51 lsb vss {wire_cap}
Cw52 akq vss {wire_cap}
Cw53 akb vss {wire_cap}
Cw54 pend vss {wire_cap}
Cw55 commit vss {wire_cap}
Cw56 wdn vss {wire_cap}
Cw57 wd vss {wire_cap}
Cw58 wrq vss {wire_cap}
Cw59 wsel vss {wire_cap}
Cw60 wen vss {wire_cap}
Cw61 wenb vss {wire_cap}
Cw62 akn vss {wire_cap}
Cw63 akd vss {wire_cap}
Cw64 aks vss {wire_cap}
Cw65 rw0 vss {wire_cap}
Cw66 rw1 vss {wire_cap}
Cw67 rw2 vss {wire_cap}
Cw68 qw0 vss {wire_cap}
Cw69 qw1 vss {wire_cap}
Cw70 qw2 vss {wire_cap}
Cw71 hw0 vss {wire_cap}
Cw72 hw1 vss {wire_cap}
Cw73 hw2 vss {wire_cap}
Cw74 hw3 vss {wire_cap}
Cw75 hw4 vss {wire_cap}
Cw76 hw5 vss {wire_cap}
Cw77 san0 vss {wire_cap}
Cw78 sas0 vss {wire_cap}
Cw79 sab0 vss {wire_cap}
Cw80 sa0 vss {wire_cap}
Cw81 san1 vss {wire_cap}
Cw82 sas1 vss {wire_cap}
Cw83 sab1 vss {wire_cap}
Cw84 sa1 vss {wire_cap}
Cw85 san2 vss {wire_cap}
Cw86 sas2 vss {wire_cap}
Cw87 sab2 vss {wire_cap}
Cw88 sa2 vss {wire_cap}
Cw89 can0 vss {wire_cap}
Cw90 cas0 vss {wire_cap}
Cw91 cab0 vss {wire_cap}
Cw92 ca0 vss {wire_cap}
Cw93 can1 vss {wire_cap}
Cw94 cas1 vss {wire_cap}
Cw95 cab1 vss {wire_cap}
Cw96 ca1 vss {wire_cap}
Cw97 can2 vss {wire_cap}
Cw98 cas2 vss {wire_cap}
Cw99 cab2 vss {wire_cap}
Cw100 ca2 vss {wire_cap}
Cw101 sbn0 vss {wire_cap}
Cw102 sbs0 vss {wire_cap}
Cw103 sbb0 vss {wire_cap}
Cw104 sb0 vss {wire_cap}
Cw105 sbn1 vss {wire_cap}
Cw106 sbs1 vss {wire_cap}
Cw107 sbb1 vss {wire_cap}
Cw108 sb1 vss {wire_cap}
Cw109 sbn2 vss {wire_cap}
Cw110 sbs2 vss {wire_cap}
Cw111 sbb2 vss {wire_cap}
Cw112 sb2 vss {wire_cap}
Cw113 cbn0 vss {wire_cap}
Cw114 cbs0 vss {wire_cap}
Cw115 cbb0 vss {wire_cap}
Cw116 cb0 vss {wire_cap}
Cw117 cbn1 vss {wire_cap}
Cw118 cbs1 vss {wire_cap}
Cw119 cbb1 vss {wire_cap}
Cw120 cb1 vss {wire_cap}
Cw121 cbn2 vss {wire_cap}
Cw122 cbs2 vss {wire_cap}
Cw123 cbb2 vss {wire_cap}
Cw124 cb2 vss {wire_cap}
Cw125 deca1 vss {wire_cap}
Cw126 deca2 vss {wire_cap}
Cw127 n01a vss {wire_cap}
Cw128 o01a vss {wire_cap}
Cw129 decb1 vss {wire_cap}
Cw130 decb2 vss {wire_cap}
Cw131 n01b vss {wire_cap}
Cw132 o01b vss {wire_cap}
Cw133 za vss {wire_cap}
Cw134 zab vss {wire_cap}
Cw135 canb0 vss {wire_cap}
Cw136 cmd vss {wire_cap}
Cw137 crs vss {wire_cap}
Cw138 commitb vss {wire_cap}
Cw139 rwb0 vss {wire_cap}
Cw140 rwb1 vss {wire_cap}
Cw141 rwb2 vss {wire_cap}
Cw142 qwb0 vss {wire_cap}
Cw143 qwb1 vss {wire_cap}
Cw144 qwb2 vss {wire_cap}
Cw145 hwb0 vss {wire_cap}
Cw146 hwb1 vss {wire_cap}
Cw147 hwb2 vss {wire_cap}
Cw148 hwb3 vss {wire_cap}
Cw149 hwb4 vss {wire_cap}
Cw150 hwb5 vss {wire_cap}
Cw151 s0 vss {wire_cap}
Cw152 s2 vss {wire_cap}
Cw153 hi0 vss {wire_cap}
Cw154 hi1 vss {wire_cap}
Cw155 hi2 vss {wire_cap}
Cw156 ps0 vss {wire_cap}
Cw157 ps1 vss {wire_cap}
Cw158 ps2 vss {wire_cap}
Cw159 phi0 vss {wire_cap}
Cw160 phi1 vss {wire_cap}
Cw161 phi2 vss {wire_cap}
Cw162 bs0 vss {wire_cap}
Cw163 bs1 vss {wire_cap}
Cw164 bs2 vss {wire_cap}
Cw165 bh0 vss {wire_cap}
Cw166 bh1 vss {wire_cap}
Cw167 bh2 vss {wire_cap}
Cw168 zaq vss {wire_cap}
Cw169 iaqb vss {wire_cap}
Cw170 zaqb vss {wire_cap}
Cw171 iaq vss {wire_cap}
Cw172 zbq vss {wire_cap}
Cw173 zbqb vss {wire_cap}
Cw174 ibq vss {wire_cap}
Cw175 ibqb vss {wire_cap}
Cw176 ls vss {wire_cap}
Cw177 clk vss {wire_cap}
Cw178 hs0 vss {wire_cap}
Cw179 hs1 vss {wire_cap}
Cw180 hs2 vss {wire_cap}
Cw181 hh0 vss {wire_cap}
Cw182 hh1 vss {wire_cap}
Cw183 hh2 vss {wire_cap}
Cw184 scb0 vss {wire_cap}
Cw185 scb1 vss {wire_cap}
Cw186 scb2 vss {wire_cap}
Cw187 scq0 vss {wire_cap}
Cw188 scq1 vss {wire_cap}
Cw189 scq2 vss {wire_cap}
.ends fa
