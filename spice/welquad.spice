* welquad — 2.44 GHz quadrature LO macro: bias, two coupled LC stages with their coils, CML buffers,
* and the production-test detector (mux, mixer, filter, preamplifier, comparator).
* dli, dlq: injected fractional inductance error of the I and Q coils (0 in the product).
.subckt welquad vdd vss en vtune b2 b1 b0 t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 test_en inv clk_cmp cmp
+ out_ip out_in out_qp out_qn dli=0 dlq=0
xbias vdd vss en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
xcore vdd vss en ip in qp qn nb_gm nb_gmc t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 wq_core
* each stage's tank: fixed MIMs, band bank and varactors (schematic; the core above is drawn)
xtank1 vdd vss en ip in vtune vvar vsw b2 b1 b0 wq_tank
xtank2 vdd vss en qp qn vtune vvar vsw b2 b1 b0 wq_tank
xli ip in vdd wq_ind dl={dli}
xlq qp qn vdd wq_ind dl={dlq}
xbi vdd vss ip in out_ip out_in nb_buf en wq_buf
xbq vdd vss qp qn out_qp out_qn nb_buf en wq_buf
xmux vdd vss test_en inv out_ip out_in out_qp out_qn li_p li_n lq_p lq_n wq_mux
xmix vdd vss vcm vg li_p li_n lq_p lq_n dp dn wq_mix
xlpf vss dp dn fp fn wq_lpf
xpre vdd vss test_en fp fn pp pn nb_pre wq_pre
xcmp vdd vss clk_cmp pp pn cmp cmpn test_en wq_comp
* estimated wire loads: the coupling routes between the stages are in the drawn core's extraction;
* bias lines run about 200 um to the core and buffers (20 fF each)
xw1 nb_gm vss cparasitic c=20f
xw2 nb_gmc vss cparasitic c=20f
xw3 nb_buf vss cparasitic c=20f
* buffer outputs to the macro's edge and the mux, about 100 um a net (10 fF)
xw4 out_ip vss cparasitic c=10f
xw5 out_in vss cparasitic c=10f
xw6 out_qp vss cparasitic c=10f
xw7 out_qn vss cparasitic c=10f
* detector nets, about 50 um each (5 fF)
xw8 pp vss cparasitic c=5f
xw9 pn vss cparasitic c=5f
.ends welquad
