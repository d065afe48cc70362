* wq_core — the drawn active core of the quadrature oscillator: two wq_stage (I = stage 1, Q = stage 2),
* cross-coupled by their Gmc pairs. Tanks ip/in and qp/qn (wq_tank and wq_ind outside, CM = vdd).
* Bias nb_gm, nb_gmc from wq_bias; trims t1_3..t1_0 (stage 1) and t2_3..t2_0 (stage 2) on CMOS pins.
.subckt wq_core vdd vss en ip in qp qn nb_gm nb_gmc t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0
* stage 1 (I): its Gmc pair is driven straight by Q (the device on ip by qp); stage 2 (Q): its Gmc pair
* is driven crossed by I (the device on qp by in). With this one crossing, the mode above the tanks'
* resonance (the one the coils' series loss favours) has Q lagging I by 90 deg (design review R3).
* Stage 1's half-LSB slice is tied off, stage 2's is on (design review R9).
* No wire loads here: the core is drawn, and its extraction gives them.
xs1 vdd vss en ip in qp qn nb_gm nb_gmc t1_3 t1_2 t1_1 t1_0 vss wq_stage
xs2 vdd vss en qp qn in ip nb_gm nb_gmc t2_3 t2_2 t2_1 t2_0 vdd wq_stage
.ends wq_core
