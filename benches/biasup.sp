biasup - wq_bias start-up after supply ramps and enable edges (row bias_startup)
* Three copies of wq_bias, each on its own supply and loaded with its consumers' gates as MOS units:
*   a: supply 0 -> vdd in 10 ns, en high; b: supply 0 -> vdd in 10 us, en high;
*   c: supply steady, en low (0-1 us), high (1-3 us), low (3-25 us), high (25-30 us).
* The disabled current is read 20 us after en fell: floating nodes of the cut reference charge from leakage
* for about 10 us (at ff, 85 C, 1.32 V: about 110 nA 1.5 us after en falls, 68 nA from 20 us on).
* Each line's current is read in a replica of its diode whose drain follows its gate: 4u/0.5u for nb_buf and nb_pre,
* one 16u/0.5u finger for nb_gm and nb_gmc (the drawn core's tail finger), printed per 4u unit (30 uA at tt).
* stuck = cases (a, b, c rise 1, c fall, c rise 2) with any line outside 10% of its final value 1 us
* after the event (for the fall: above 10% of the enabled value). Not measured here: mismatch,
* supply ripple, noise, the line current against supply (run with --at vdd=...).

* gear integration here: with the trapezoidal rule the replicas' drain charge, driven by their ideal VCVS, rang
* undamped after en's 0.2 ns fall (the rule's alternating-sign error): at fast the nb_pre replica read 3.22 uA
* at 4 us with its gate and drain at -10 uV, where the device carries 28 fA (DC); with gear it reads 0.16 fA, the
* other figures the same but the overshoot, 5.6% against 5.9% (docs/notes/biasup-trap-ringing.md)
.options method=gear

* --- supplies and enables (en of a and b follows their supply, through 1 kohm) ---
vdda vdda 0 pwl(0 0 100n 0 110n {vdd})
vddb vddb 0 pwl(0 0 100n 0 10.1u {vdd})
vddc vddc 0 {vdd}
rena vdda ena 1k
renb vddb enb 1k
venc enc_s 0 pwl(0 0 1u 0 1.0002u {vdd} 3u {vdd} 3.0002u 0 25u 0 25.0002u {vdd})
renc enc_s enc 1k

* --- time-step guide: pulse trains (0.5 ns period, 60 to 70 ns long) after each enable and on the 10 ns ramp give
* the solver breakpoints, so that the fast-charge pulse's end is resolved (with 2 ns steps a numerical 10% bump
* appeared there); they drive only 1 Mohm each ---
vbk1 bk1 0 pulse(0 1m 100n 0.1n 0.1n 0.15n 0.5n 140)
rbk1 bk1 0 1meg
vbk2 bk2 0 pulse(0 1m 1u 0.1n 0.1n 0.15n 0.5n 120)
rbk2 bk2 0 1meg
vbk3 bk3 0 pulse(0 1m 25u 0.1n 0.1n 0.15n 0.5n 120)
rbk3 bk3 0 1meg

* --- the blocks ---
xa vdda 0 ena gma gmca bufa prea vcma vswa vvara vga wq_bias
xb vddb 0 enb gmb gmcb bufb preb vcmb vswb vvarb vgb wq_bias
xc vddc 0 enc gmc gmcc bufc prec vcmc vswc vvarc vgc wq_bias

* --- gate loads: consumers' gates (nb_gm 182 units' width, 728 um, and nb_gmc 152 units', 608 um, drawn in the core's 16u
* fingers: 46 and 38 fingers, rounded up; nb_buf 130 units = two wq_buf of 64 + 1, nb_pre 4), drain at vss (largest Cgg) ---
xla1 0 gma 0 0 sg13_lv_nmos w=16u l=0.5u m=46
xla2 0 gmca 0 0 sg13_lv_nmos w=16u l=0.5u m=38
xla3 0 bufa 0 0 sg13_lv_nmos w=4u l=0.5u m=130
xla4 0 prea 0 0 sg13_lv_nmos w=4u l=0.5u m=4
xlb1 0 gmb 0 0 sg13_lv_nmos w=16u l=0.5u m=46
xlb2 0 gmcb 0 0 sg13_lv_nmos w=16u l=0.5u m=38
xlb3 0 bufb 0 0 sg13_lv_nmos w=4u l=0.5u m=130
xlb4 0 preb 0 0 sg13_lv_nmos w=4u l=0.5u m=4
xlc1 0 gmc 0 0 sg13_lv_nmos w=16u l=0.5u m=46
xlc2 0 gmcc 0 0 sg13_lv_nmos w=16u l=0.5u m=38
xlc3 0 bufc 0 0 sg13_lv_nmos w=4u l=0.5u m=130
xlc4 0 prec 0 0 sg13_lv_nmos w=4u l=0.5u m=4

* --- replica units, one a line: the drain follows the gate through a bench VCVS (a measuring fixture, not part of
* the IP), so each reads a diode unit's own current at VDS = VGS without loading the line; ammeter in the drain ---
era1 dra1 0 gma 0 1
vra1 dra1 rra1 0
xra1 rra1 gma 0 0 sg13_lv_nmos w=16u l=0.5u
era2 dra2 0 gmca 0 1
vra2 dra2 rra2 0
xra2 rra2 gmca 0 0 sg13_lv_nmos w=16u l=0.5u
era3 dra3 0 bufa 0 1
vra3 dra3 rra3 0
xra3 rra3 bufa 0 0 sg13_lv_nmos w=4u l=0.5u
era4 dra4 0 prea 0 1
vra4 dra4 rra4 0
xra4 rra4 prea 0 0 sg13_lv_nmos w=4u l=0.5u
erb1 drb1 0 gmb 0 1
vrb1 drb1 rrb1 0
xrb1 rrb1 gmb 0 0 sg13_lv_nmos w=16u l=0.5u
erb2 drb2 0 gmcb 0 1
vrb2 drb2 rrb2 0
xrb2 rrb2 gmcb 0 0 sg13_lv_nmos w=16u l=0.5u
erb3 drb3 0 bufb 0 1
vrb3 drb3 rrb3 0
xrb3 rrb3 bufb 0 0 sg13_lv_nmos w=4u l=0.5u
erb4 drb4 0 preb 0 1
vrb4 drb4 rrb4 0
xrb4 rrb4 preb 0 0 sg13_lv_nmos w=4u l=0.5u
erc1 drc1 0 gmc 0 1
vrc1 drc1 rrc1 0
xrc1 rrc1 gmc 0 0 sg13_lv_nmos w=16u l=0.5u
erc2 drc2 0 gmcc 0 1
vrc2 drc2 rrc2 0
xrc2 rrc2 gmcc 0 0 sg13_lv_nmos w=16u l=0.5u
erc3 drc3 0 bufc 0 1
vrc3 drc3 rrc3 0
xrc3 rrc3 bufc 0 0 sg13_lv_nmos w=4u l=0.5u
erc4 drc4 0 prec 0 1
vrc4 drc4 rrc4 0
xrc4 rrc4 prec 0 0 sg13_lv_nmos w=4u l=0.5u

* --- voltage outputs of c: bias resistors (100 kohm rppd) into the gates they bias (0.2 pF) ---
xlrcm vcmc lcm 0 rppd w=0.5e-6 l=192e-6
xlccm lcm 0 cap_cmim w=12e-6 l=12e-6
xlrvg vgc lvg 0 rppd w=0.5e-6 l=192e-6
xlcvg lvg 0 cap_cmim w=12e-6 l=12e-6
xlrsw vswc lsw 0 rppd w=0.5e-6 l=192e-6
xlcsw lsw 0 cap_cmim w=12e-6 l=12e-6
xlrvr vvarc lvr 0 rppd w=0.5e-6 l=192e-6
xlcvr lvr 0 cap_cmim w=12e-6 l=12e-6

.control
save time i(vdda) i(vddb) i(vddc) i(vra1) i(vra2) i(vra3) i(vra4) i(vrb1) i(vrb2) i(vrb3) i(vrb4)
+ i(vrc1) i(vrc2) i(vrc3) i(vrc4) v(vcmc) v(vgc) v(vswc) v(vvarc) v(enc)
tran 0.1n 30u 0 10n
* final values: mean over the last 0.3 us
meas tran fa1 avg i(vra1) from=29.7u to=30u >> meas.log
meas tran fa2 avg i(vra2) from=29.7u to=30u >> meas.log
meas tran fa3 avg i(vra3) from=29.7u to=30u >> meas.log
meas tran fa4 avg i(vra4) from=29.7u to=30u >> meas.log
meas tran fb1 avg i(vrb1) from=29.7u to=30u >> meas.log
meas tran fb2 avg i(vrb2) from=29.7u to=30u >> meas.log
meas tran fb3 avg i(vrb3) from=29.7u to=30u >> meas.log
meas tran fb4 avg i(vrb4) from=29.7u to=30u >> meas.log
meas tran fc1 avg i(vrc1) from=29.7u to=30u >> meas.log
meas tran fc2 avg i(vrc2) from=29.7u to=30u >> meas.log
meas tran fc3 avg i(vrc3) from=29.7u to=30u >> meas.log
meas tran fc4 avg i(vrc4) from=29.7u to=30u >> meas.log
* 1 us after each event: a at 1.11 us, b at 11.1 us, c at 2, 4 and 26 us
meas tran ca1 find i(vra1) at=1.11u >> meas.log
meas tran ca2 find i(vra2) at=1.11u >> meas.log
meas tran ca3 find i(vra3) at=1.11u >> meas.log
meas tran ca4 find i(vra4) at=1.11u >> meas.log
meas tran cb1 find i(vrb1) at=11.1u >> meas.log
meas tran cb2 find i(vrb2) at=11.1u >> meas.log
meas tran cb3 find i(vrb3) at=11.1u >> meas.log
meas tran cb4 find i(vrb4) at=11.1u >> meas.log
meas tran cr1 find i(vrc1) at=2u >> meas.log
meas tran cr2 find i(vrc2) at=2u >> meas.log
meas tran cr3 find i(vrc3) at=2u >> meas.log
meas tran cr4 find i(vrc4) at=2u >> meas.log
meas tran co1 find i(vrc1) at=4u >> meas.log
meas tran co2 find i(vrc2) at=4u >> meas.log
meas tran co3 find i(vrc3) at=4u >> meas.log
meas tran co4 find i(vrc4) at=4u >> meas.log
meas tran cs1 find i(vrc1) at=26u >> meas.log
meas tran cs2 find i(vrc2) at=26u >> meas.log
meas tran cs3 find i(vrc3) at=26u >> meas.log
meas tran cs4 find i(vrc4) at=26u >> meas.log
let bad_a = (abs(ca1/fa1-1) gt 0.1) or (abs(ca2/fa2-1) gt 0.1) or (abs(ca3/fa3-1) gt 0.1) or (abs(ca4/fa4-1) gt 0.1)
let bad_b = (abs(cb1/fb1-1) gt 0.1) or (abs(cb2/fb2-1) gt 0.1) or (abs(cb3/fb3-1) gt 0.1) or (abs(cb4/fb4-1) gt 0.1)
let bad_r = (abs(cr1/fc1-1) gt 0.1) or (abs(cr2/fc2-1) gt 0.1) or (abs(cr3/fc3-1) gt 0.1) or (abs(cr4/fc4-1) gt 0.1)
let bad_o = (abs(co1/fc1) gt 0.1) or (abs(co2/fc2) gt 0.1) or (abs(co3/fc3) gt 0.1) or (abs(co4/fc4) gt 0.1)
let bad_s = (abs(cs1/fc1-1) gt 0.1) or (abs(cs2/fc2-1) gt 0.1) or (abs(cs3/fc3-1) gt 0.1) or (abs(cs4/fc4-1) gt 0.1)
let stuck = bad_a + bad_b + bad_r + bad_o + bad_s
* settling after each en rise of c: last time any line is outside 10% of its final value
let r1 = i(vrc1)/fc1
let r2 = i(vrc2)/fc2
let r3 = i(vrc3)/fc3
let r4 = i(vrc4)/fc4
let out = (abs(r1-1) gt 0.1) or (abs(r2-1) gt 0.1) or (abs(r3-1) gt 0.1) or (abs(r4-1) gt 0.1)
let win1 = (time gt 1u) and (time lt 2.9u)
let win2 = (time gt 25u) and (time lt 26.9u)
let set1 = vecmax(out*win1*time) - 1u
let set2 = vecmax(out*win2*time) - 25u
* (a + b + |a - b|)/2 is the larger of a and b
let settle = (set1 + set2 + abs(set1 - set2))/2
* overshoot after the en rises: largest line current over its final value, and the last time above 1.2 x final
let ov1 = vecmax(r1*(win1 + win2))
let ov2 = vecmax(r2*(win1 + win2))
let ov3 = vecmax(r3*(win1 + win2))
let ov4 = vecmax(r4*(win1 + win2))
let ov12 = (ov1 + ov2 + abs(ov1 - ov2))/2
let ov34 = (ov3 + ov4 + abs(ov3 - ov4))/2
let over = (ov12 + ov34 + abs(ov12 - ov34))/2 - 1
let hi = (r1 gt 1.2) or (r2 gt 1.2) or (r3 gt 1.2) or (r4 gt 1.2)
let th1 = vecmax(hi*win1*time) - 1u
let th2 = vecmax(hi*win2*time) - 25u
let thi = (th1 + th2 + abs(th1 - th2))/2
let thi = (thi + abs(thi))/2
* supply current enabled (end) and disabled (20 to 22 us after en fell, c)
meas tran ion avg i(vddc) from=29.7u to=30u >> meas.log
meas tran ioff avg i(vddc) from=23u to=24.9u >> meas.log
meas tran vcm avg v(vcmc) from=29.7u to=30u >> meas.log
meas tran vg avg v(vgc) from=29.7u to=30u >> meas.log
meas tran vsw avg v(vswc) from=29.7u to=30u >> meas.log
meas tran vvar avg v(vvarc) from=29.7u to=30u >> meas.log
* the nb_gm and nb_gmc replicas are 16u fingers: their current per 4u unit
let i_unit = fc1*1e6/4
let i_gmc = fc2*1e6/4
let i_buf = fc3*1e6
let i_pre = fc4*1e6
let settle_ns = settle*1e9
let over_pct = over*100
let t_over20_ns = thi*1e9
let i_vdd_ua = -ion*1e6
let i_off_na = -ioff*1e9
let vg_vcm = vg - vcm
echo "stuck = $&stuck"
echo "settle_ns = $&settle_ns"
echo "over_pct = $&over_pct"
echo "t_over20_ns = $&t_over20_ns"
echo "i_unit_ua = $&i_unit"
echo "i_gmc_ua = $&i_gmc"
echo "i_buf_ua = $&i_buf"
echo "i_pre_ua = $&i_pre"
echo "vcm_v = $&vcm"
echo "vg_v = $&vg"
echo "vg_vcm_v = $&vg_vcm"
echo "vsw_v = $&vsw"
echo "vvar_v = $&vvar"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
