* welquad under test, with its pins driven as a tester drives them. Included by the decks.
* Parameters (set by the deck before this include, changed with alterparam):
*   band 0..7, c1 and c2 0..15 (trim codes of stage 1 and 2), vt (vtune, V), ten (test_en 0/1),
*   inv (0/1), dli and dlq (injected coil errors). en and clk_cmp are the deck's own (node en, ck).
.include spice/welquad.spice
* vdd, band pins and vtune: the same drivers as the top bench's (benches/pins.inc)
.include benches/pins.inc
* trim, test_en and inv pins: each from an ideal level through 1 kohm, as the band pins (a kit
* sg13g2_buf_2 on each, as the controller's boundary drives them in top, read the same within 0.01 deg)
.param a3={floor(c1/8)} a2={floor(c1/4)-2*floor(c1/8)} a1={floor(c1/2)-2*floor(c1/4)} a0={c1-2*floor(c1/2)}
.param q3={floor(c2/8)} q2={floor(c2/4)-2*floor(c2/8)} q1={floor(c2/2)-2*floor(c2/4)} q0={c2-2*floor(c2/2)}
va3 pa3 0 {vdd*a3}
va2 pa2 0 {vdd*a2}
va1 pa1 0 {vdd*a1}
va0 pa0 0 {vdd*a0}
ra3 pa3 t13 1k
ra2 pa2 t12 1k
ra1 pa1 t11 1k
ra0 pa0 t10 1k
vq3 pq3 0 {vdd*q3}
vq2 pq2 0 {vdd*q2}
vq1 pq1 0 {vdd*q1}
vq0 pq0 0 {vdd*q0}
rq3 pq3 t23 1k
rq2 pq2 t22 1k
rq1 pq1 t21 1k
rq0 pq0 t20 1k
vten pten 0 {vdd*ten}
rten pten test_en 1k
vinv pinv 0 {vdd*inv}
rinv pinv inv 1k
xdut vdd 0 en vtune b2 b1 b0 t13 t12 t11 t10 t23 t22 t21 t20 test_en inv ck cmp out_ip out_in out_qp out_qn
+ welquad dli={dli} dlq={dlq}
* macro outputs: 150 fF a side, the next stage's input
cl1 out_ip 0 150f
cl2 out_in 0 150f
cl3 out_qp 0 150f
cl4 out_qn 0 150f
* the comparator output feeds one kit cell input, as the controller's boundary does
xcmpin cmpb cmp vdd 0 sg13g2_inv_1
