* curve_power - supply current of each block, enabled with every block on: power.sp's conditions (band 7,
* codes 8 and 7, vtune 0.6 V, test_en = 1, the comparator clocked at 25 MHz through a kit cell, 140 ns from
* a kick, the mean from 60 to 140 ns). For the datasheet's power table (make curves, benches/curves.toml),
* no row: the row power_enabled is power.sp's.
* The blocks are welquad.spice's instances, connected as there, each group on its own supply source:
* bias (wq_bias), oscillator (wq_core, both wq_tank and both wq_ind: the core's current comes through the
* coils' centre taps), output buffers (both wq_buf), test path (wq_mux, wq_mix, wq_pre, wq_comp; wq_lpf
* has no supply pin). The bench's own kit cells (the clock's buffer, the comparator output's load) are on
* the bench supply vdd, which power.sp's figure includes and this deck prints apart.
* tests/test_datasheet.py checks that these instance lines are welquad.spice's but for the supply pin.
.param band=7 c1=8 c2=7 vt=0.6 ten=1 inv=0 dli=0 dlq=0
* vdd (the bench supply), band pins and vtune as every bench drives them
.include benches/pins.inc
* each group's supply
vsb vdd_bias 0 {vdd}
vso vdd_osc 0 {vdd}
vsu vdd_buf 0 {vdd}
vsd vdd_det 0 {vdd}
* trim, test_en and inv pins as benches/dut.inc drives them: an ideal level through 1 kohm
.param a3={floor(c1/8)} a2={floor(c1/4)-2*floor(c1/8)} a1={floor(c1/2)-2*floor(c1/4)} a0={c1-2*floor(c1/2)}
.param q3={floor(c2/8)} q2={floor(c2/4)-2*floor(c2/8)} q1={floor(c2/2)-2*floor(c2/4)} q0={c2-2*floor(c2/2)}
va3 pa3 0 {vdd*a3}
va2 pa2 0 {vdd*a2}
va1 pa1 0 {vdd*a1}
va0 pa0 0 {vdd*a0}
ra3 pa3 t1_3 1k
ra2 pa2 t1_2 1k
ra1 pa1 t1_1 1k
ra0 pa0 t1_0 1k
vq3 pq3 0 {vdd*q3}
vq2 pq2 0 {vdd*q2}
vq1 pq1 0 {vdd*q1}
vq0 pq0 0 {vdd*q0}
rq3 pq3 t2_3 1k
rq2 pq2 t2_2 1k
rq1 pq1 t2_1 1k
rq0 pq0 t2_0 1k
vten pten 0 {vdd*ten}
rten pten test_en 1k
vinv pinv 0 {vdd*inv}
rinv pinv inv 1k
* en high; the comparator's clock as in power.sp
ven en 0 {vdd}
vckp pck 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
xckb clk_cmp pck vdd 0 sg13g2_buf_2

* welquad.spice's instances, vss = 0, each on its group's supply
xbias vdd_bias 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
xcore vdd_osc 0 en ip in qp qn nb_gm nb_gmc t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 wq_core
xtank1 vdd_osc 0 en ip in vtune vvar vsw b2 b1 b0 wq_tank
xtank2 vdd_osc 0 en qp qn vtune vvar vsw b2 b1 b0 wq_tank
xli ip in vdd_osc wq_ind dl={dli}
xlq qp qn vdd_osc wq_ind dl={dlq}
xbi vdd_buf 0 ip in out_ip out_in nb_buf en wq_buf
xbq vdd_buf 0 qp qn out_qp out_qn nb_buf en wq_buf
xmux vdd_det 0 test_en inv out_ip out_in out_qp out_qn li_p li_n lq_p lq_n wq_mux
xmix vdd_det 0 vcm vg li_p li_n lq_p lq_n dp dn wq_mix
xlpf 0 dp dn fp fn wq_lpf
xpre vdd_det 0 test_en fp fn pp pn nb_pre wq_pre
xcmp vdd_det 0 clk_cmp pp pn cmp cmpn test_en wq_comp
* welquad.spice's estimated wire loads
xw1 nb_gm 0 cparasitic c=20f
xw2 nb_gmc 0 cparasitic c=20f
xw3 nb_buf 0 cparasitic c=20f
xw4 out_ip 0 cparasitic c=10f
xw5 out_in 0 cparasitic c=10f
xw6 out_qp 0 cparasitic c=10f
xw7 out_qn 0 cparasitic c=10f
xw8 pp 0 cparasitic c=5f
xw9 pn 0 cparasitic c=5f
* benches/dut.inc's loads: 150 fF on each output, one kit cell on the comparator's output
cl1 out_ip 0 150f
cl2 out_in 0 150f
cl3 out_qp 0 150f
cl4 out_qn 0 150f
xcmpin cmpb cmp vdd 0 sg13g2_inv_1
* power.sp's kick: 100 uA for 0.1 ns into stage 1's tank
ikick ip in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save i(vsb) i(vso) i(vsu) i(vsd) i(vdd)
tran 10p 140n 0 10p
meas tran ib avg i(vsb) from=60n to=140n
meas tran io avg i(vso) from=60n to=140n
meas tran iu avg i(vsu) from=60n to=140n
meas tran id avg i(vsd) from=60n to=140n
meas tran ix avg i(vdd) from=60n to=140n
let mb = -ib*1000
let mo = -io*1000
let mu = -iu*1000
let md = -id*1000
let mx = -ix*1000
echo "curvepower bias_ma $&mb osc_ma $&mo buf_ma $&mu det_ma $&md bench_ma $&mx"
let macro = mb + mo + mu + md
echo "macro_ma = $&macro"
.endc
.end
