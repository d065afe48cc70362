* Hand-written cells for tests/test_model_pairs.py: model/pairs.py's deck around a test core of known currents.
* Known answer: J_1 = g1 V_1 + gc1 V_2, J_2 = g2 V_2 + gc2 V_1 (S); each tank node draws i_cm = kq V_n^2, so
* the 2f common-mode current is kq A_n^2 / 2 a node, into Z_s = (rl + j 2w ll) || 1 / (j 2w cs) a side.
.param g1=3m gc1=-2m g2=2.5m gc2=1.5m kq=10m idc=1m ll=1n rl=4 cs=0.5p

* test core: B current sources from each port to vss (drawn from the tank node)
.subckt wq_core vdd vss en ip in qp qn nb_gm nb_gmc t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0
bip ip vss i = idc + kq*(v(ip)-v(in))^2 - g1*(v(ip)-v(in)) - gc1*(v(qp)-v(qn))
bin in vss i = idc + kq*(v(ip)-v(in))^2 + g1*(v(ip)-v(in)) + gc1*(v(qp)-v(qn))
bqp qp vss i = idc + kq*(v(qp)-v(qn))^2 - g2*(v(qp)-v(qn)) - gc2*(v(ip)-v(in))
bqn qn vss i = idc + kq*(v(qp)-v(qn))^2 + g2*(v(qp)-v(qn)) + gc2*(v(ip)-v(in))
.ends wq_core

* bias: every output at a fixed level through 10 kohm
.subckt wq_bias vdd vss en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg
r1 nb_gm vss 10k
r2 nb_gmc vss 10k
r3 nb_buf vss 10k
r4 nb_pre vss 10k
r5 vcm vss 10k
r6 vsw vss 10k
r7 vvar vss 10k
r8 vg vss 10k
.ends wq_bias

* coil: two uncoupled halves ll + rl from each end to the centre tap
.subckt wq_ind p n ct dl=0
l1 p m1 {ll*(1+dl)}
r1 m1 ct {rl}
l2 n m2 {ll*(1+dl)}
r2 m2 ct {rl}
.ends wq_ind

* tank: cs from each node to vss, 1 pF across
.subckt wq_tank vdd vss en p n vtune vvar vsw b2 b1 b0
c1 p vss {cs}
c2 n vss {cs}
c3 p n 1p
.ends wq_tank

* buffer: no load on the tank; its outputs through 1 kohm to vss
.subckt wq_buf vdd vss inp inn outp outn nb en
r1 outp vss 1k
r2 outn vss 1k
.ends wq_buf
