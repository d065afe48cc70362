* wq_bias — constant-gm (beta-multiplier, rppd) bias reference with start-up, enable and a 22 ns fast charge of the gate lines.
* Out: nb_buf/nb_pre = gate of a diode NMOS unit 4u/0.5u at 30 uA (tt); nb_gm/nb_gmc = gate of one 16u/0.5u finger at
* 120 uA (the drawn core's tail finger, 4 units); vcm 0.3 V; vg = vcm + VTH; vsw = vdd/2; vvar 0.74 V (an NMOS VGS + 0.23 V).
* Bias: core 30 uA a branch, K = 8; sizes from model/gmid.py (Jespers and Murmann); en = 0 cuts it and pulls every output to vss.
.subckt wq_bias vdd vss en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg

* --- enable: complement and buffered copy made here (en is CMOS 0/vdd) ---
* enb drives 13 gates (about 14 um): 2u/0.5u at L = 0.13u, sub-ns edge; the NMOS, off when disabled, kept narrow for leakage
xien_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xien_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* eni: the reference's ground switch and the release RC; PMOS at L = 0.3u, off when disabled (0.13u leaks 8 times more at ff, 85 C)
xibf_p eni enb vdd vdd sg13_lv_pmos w=2u l=0.3u
xibf_n eni enb vss vss sg13_lv_nmos w=1u l=0.13u

* --- constant-gm core: VGS1 - VGS2 = I Rs sets gm1 = 2(1 - 1/sqrt(K))/Rs (strong) or I = n Ut ln(K)/Rs (weak) ---
* M1: 30 uA in 8u/0.5u = 3.75 uA/um, gm/ID = 14 (moderate inversion, VGS 0.36 V leaves headroom at 1.08 V)
xm1 x na vsr vss sg13_lv_nmos w=8u l=0.5u
* M2: K = 8 units of M1 (0.47 uA/um, gm/ID = 25); K = 8 rather than 4 lowers the loop gain 1/(1 + gm2 Rs) to 0.3, a faster loop
xm2 y na ns vss sg13_lv_nmos w=8u l=0.5u m=8
* M1c, M2c: cascodes at vcn hold VDS of M1 and M2 (0.22 V, 0.13 V at tt) against the supply: without them the current
* rose 12% from 1.08 to 1.32 V (M2's DIBL); 8u/0.5u as M1 (gm/ID = 14), so that VDS of M1 = I Rn, 0.14 V left on M1c
xm1c na vcn x vss sg13_lv_nmos w=8u l=0.5u
xm2c q vcn y vss sg13_lv_nmos w=8u l=0.5u
* vsr: the reference's NMOS ground, cut from vss while disabled (with vdd across them, M2's 64 um of L = 0.5u leaked
* 135 nA at ff, 85 C); every NMOS of the reference sits on it, so its 9 mV drop at 120 uA cancels
xmsr vsr eni vss vss sg13_lv_nmos w=8u l=0.13u
* Rs: 30 uA x 3.1 kohm = 92 mV = VGS1 - VGS2 (rppd 260 ohm/sq, 11.8 squares); w = 2u keeps its width error under 0.5%
xrs ns vsr vss rppd w=2e-6 l=23.65e-6
* Rn: vcn = na + 30 uA x 8.3 kohm: cascode gates 0.25 V above na (VDS of M1 = 0.22 V, of M1c = 0.14 V)
xrn vcn na vss rppd w=1e-6 l=32e-6
* Rp: q = pb - 30 uA x 6.5 kohm: PMOS cascode gates 0.19 V below pb (VSD of each PMOS main device 0.17 V)
xrp pb q vss rppd w=1e-6 l=25e-6
* PMOS unit 6u/0.3u at 15 uA: 2.5 uA/um, gm/ID = 11, VSG 0.51 V; main + cascode + NMOS side fit 1.08 V; two units a branch
xm3 s3 pb vdd vdd sg13_lv_pmos w=6u l=0.3u m=2
xm4 s4 pb vdd vdd sg13_lv_pmos w=6u l=0.3u m=2
* PMOS cascode: the same unit (gm/ID = 12); at L = 0.13u its DIBL let the mirror move 1.5% more over 1.08 to 1.32 V
xm3c vcn q s3 vdd sg13_lv_pmos w=6u l=0.3u m=2
xm4c pb q s4 vdd sg13_lv_pmos w=6u l=0.3u m=2

* --- start-up: st stays high while na is low, and Ms then pulls pb into na until the loop carries current ---
* Mpu: weak pull-up, 0.15u/10u (under 1 uA), so that the sense device wins at every corner
xmpu st enrb vdd vdd sg13_lv_pmos w=0.15u l=10u
* Mse: sense, 2u/0.5u at M1's VGS sinks about 8 uA at the operating point, ten times Mpu
xmse st na vss vss sg13_lv_nmos w=2u l=0.5u
* Ms: 1u/0.13u gives tens of uA at st = vdd; off (VGS = -na) when running
xms pb st na vss sg13_lv_nmos w=1u l=0.13u
* loop release: enr rises about 5 ns after en (RC = 30 kohm x 0.1 pF, then two gates); until then na and vcn stay tied
* to vsr, which eni has already pulled to vss, so the loop always starts from zero (disabled, na, vcn and vsr float
* together near 0.7 V, and a kick from there overshot the lines by 40%)
xrd0 eni d0 vss rppd w=0.5e-6 l=58e-6
xcd0 d0 vss cap_cmim w=8e-6 l=8e-6
xmd0 d0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xid0_p enrb d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xid0_n enrb d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xier_p enr enrb vdd vdd sg13_lv_pmos w=2u l=0.3u
xier_n enr enrb vss vss sg13_lv_nmos w=1u l=0.13u
* enrk = not(enr): a sharp falling edge for the pb kick (enrb's edge follows the slow RC and spread the kick)
xiek_p enrk enr vdd vdd sg13_lv_pmos w=4u l=0.13u
xiek_n enrk enr vss vss sg13_lv_nmos w=1u l=0.13u
* charge kicks at release: enrk falls and pulls pb down, enr rises and lifts na, each by about vdd Ck/(Ck + Cnode),
* so the loop starts near its operating point instead of regenerating from Ms's few uA (about 150 ns);
* Ck = 0.1 pF on pb (4 PMOS units, 0.1 pF), Ckn = 0.22 pF on na (M1, M2, M5, M5b: 0.3 pF)
xck pb enrk cap_cmim w=8e-6 l=8e-6
xckn na enr cap_cmim w=12e-6 l=12e-6
* disabled and until enr: st low, pb at vdd, na and vcn at vsr (to vss, they let vsr leak through M1, M1c and Rn)
xmst st enrb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpb pb enr vdd vdd sg13_lv_pmos w=1u l=0.13u
xmna na enrb vsr vss sg13_lv_nmos w=1u l=0.13u
xmvc vcn enrb vsr vss sg13_lv_nmos w=1u l=0.13u

* --- distribution: M5 copies M1's 30 uA into the diode Md; pd and qd drive every output mirror, outside the loop ---
* (the loop's pb then carries 4 PMOS units instead of 40, and settles in a few ns); M5, M5c are copies of M1, M1c and
* Md, Mdc, Rpd of M4, M4c, Rp, so that pd = pb at 30 uA
xm5 x5 na vsr vss sg13_lv_nmos w=8u l=0.5u
xm5c qd vcn x5 vss sg13_lv_nmos w=8u l=0.5u
xmd sd pd vdd vdd sg13_lv_pmos w=6u l=0.3u m=2
xmdc pd qd sd vdd sg13_lv_pmos w=6u l=0.3u m=2
xrpd pd qd vss rppd w=1e-6 l=25e-6
* pd is held at vdd until ed, about 12 ns after en, when the loop has settled from its kick; M5 then slews it in 3 ns
xmpd pd ed vdd vdd sg13_lv_pmos w=1u l=0.13u

* --- boost distribution: M5b copies M1 into Mdb; pdb and qdb bias the fast-charge units, apart from pd ---
* (on pd, 28 boost units switching at the pulse's end moved pd by 30 mV and qd by 100 mV: a 30% dip on every line);
* the same copies as M5 and Md
xm5b x5b na vsr vss sg13_lv_nmos w=8u l=0.5u
xm5bc qdb vcn x5b vss sg13_lv_nmos w=8u l=0.5u
* Mdbh: always-on copy of one boost-header unit (4u at 30 uA, 7.5 uA/um), so Mdb and the boost units see the same source drop
xmdbh hdb vss vdd vdd sg13_lv_pmos w=4u l=0.3u
xmdb sdb pdb hdb vdd sg13_lv_pmos w=6u l=0.3u m=2
xmdbc pdb qdb sdb vdd sg13_lv_pmos w=6u l=0.3u m=2
xrpdb pdb qdb vss rppd w=1e-6 l=25e-6
* pdb is held at vdd (boost units off, M5b's 30 uA through Mpdb) except while fc is high; fcu's falling edge then
* kicks it (fcu falling) most of the way. Pulling pdb up as fc falls stops the units at once: cut only by the
* header, they emptied its 0.2 pF into the lines and overshot them by 13%
xmpdb pdb fc vdd vdd sg13_lv_pmos w=4u l=0.13u
xckb pdb fcu cap_cmim w=10e-6 l=10e-6

* --- gate lines: 2 PMOS units (30 uA) and cascode into a diode NMOS unit 4u/0.5u (7.5 uA/um, gm/ID = 11, VGS 0.42 V) ---
* nb_gm and nb_gmc: the drawn core's tails are fingers of 16u/0.5u, and in the kit's model a 16u finger at a 4u
* diode's VGS carries 1.43x the current density (narrow-width effect, docs/notes/extracted-device-count.md); so
* their diode is one finger of the tails' width at the same 7.5 uA/um: 8 PMOS units (120 uA) into 16u/0.5u
xlgm_p sgm pd vdd vdd sg13_lv_pmos w=6u l=0.3u m=8
xlgm_c nb_gm qd sgm vdd sg13_lv_pmos w=6u l=0.3u m=8
xlgm_d nb_gm nb_gm vss vss sg13_lv_nmos w=16u l=0.5u
xlgmc_p sgmc pd vdd vdd sg13_lv_pmos w=6u l=0.3u m=8
xlgmc_c nb_gmc qd sgmc vdd sg13_lv_pmos w=6u l=0.3u m=8
xlgmc_d nb_gmc nb_gmc vss vss sg13_lv_nmos w=16u l=0.5u
xlbuf_p sbuf pd vdd vdd sg13_lv_pmos w=6u l=0.3u m=2
xlbuf_c nb_buf qd sbuf vdd sg13_lv_pmos w=6u l=0.3u m=2
xlbuf_d nb_buf nb_buf vss vss sg13_lv_nmos w=4u l=0.5u
xlpre_p spre pd vdd vdd sg13_lv_pmos w=6u l=0.3u m=2
xlpre_c nb_pre qd spre vdd sg13_lv_pmos w=6u l=0.3u m=2
xlpre_d nb_pre nb_pre vss vss sg13_lv_nmos w=4u l=0.5u
* disabled: each line to vss (1u/0.13u discharges 3 pF in a few ns)
xlgm_o nb_gm enb vss vss sg13_lv_nmos w=1u l=0.13u
xlgmc_o nb_gmc enb vss vss sg13_lv_nmos w=1u l=0.13u
xlbuf_o nb_buf enb vss vss sg13_lv_nmos w=1u l=0.13u
xlpre_o nb_pre enb vss vss sg13_lv_nmos w=1u l=0.13u

* --- timing: ed about 7 ns after enr (the loop has settled), then the fast-charge pulse fcb/fc/fcu for about 22 ns (tt) ---
* ed: RC = 59 kohm x 75 fF, then two gates
xrd1 enr d1 vss rppd w=0.5e-6 l=115e-6
xcd1 d1 vss cap_cmim w=7e-6 l=7e-6
xmd1 d1 enb vss vss sg13_lv_nmos w=1u l=0.13u
xid1_p edb d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xid1_n edb d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xied_p ed edb vdd vdd sg13_lv_pmos w=2u l=0.3u
xied_n ed edb vss vss sg13_lv_nmos w=1u l=0.13u
* pulse: t = 0.69 RC, RC = 59 kohm x 0.5 pF; the delay nodes are reset while disabled, so every enable gets a whole pulse
xros ed dly vss rppd w=0.5e-6 l=115e-6
xcos dly vss cap_cmim w=18e-6 l=18e-6
xmdr dly enb vss vss sg13_lv_nmos w=1u l=0.13u
* dlyb = not(dly); fcb = nand(ed, dlyb) is low for the pulse. Timing gates drive under 30 fF: 1u/0.5u inverters,
* 1u NAND; a PMOS that is off while disabled is 0.3u long (leakage), the RC nodes' resets are 0.5u to 1u NMOS
xidl_p dlyb dly vdd vdd sg13_lv_pmos w=1u l=0.13u
xidl_n dlyb dly vss vss sg13_lv_nmos w=0.5u l=0.13u
xnd_pa fcb ed vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd_pb fcb dlyb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd_na fcb ed ndm vss sg13_lv_nmos w=1u l=0.13u
xnd_nb ndm dlyb vss vss sg13_lv_nmos w=1u l=0.13u
* fc = not(fcb) connects the extra diode units and releases pdb; fcu = not(fc) pulls the units' gates down one fast
* gate later, just after pdb is pulled up, so at the pulse's end sources and units stop within about 50 ps (0.5 ns
* apart, either order moved the line by 15 mV, 15%)
xifc_p fc fcb vdd vdd sg13_lv_pmos w=4u l=0.3u
xifc_n fc fcb vss vss sg13_lv_nmos w=1u l=0.13u
xifu_p fcu fc vdd vdd sg13_lv_pmos w=2u l=0.13u
xifu_n fcu fc vss vss sg13_lv_nmos w=0.5u l=0.13u
* During the pulse a line gets k more copies of its 30 uA source (cascoded PMOS units on pdb, qdb) and k more diode units, so it
* charges k + 1 times faster toward its own final VGS (no overshoot); a resistor source overshot 40% at 1.32 V.
* The extra units are switched at the gate (pass switch to the line, pull-down to vss): switched at the drain, their
* gate charge grew as they left saturation and pulled the line 14 mV (14%) down at the pulse's end
* boost header: 12 copies of Mdbh for 24 units x 15 uA = 360 uA; on from ed while enabled (pdb switches the boost).
* Disabled, it stacks with each unit's two off devices: without it the boost PMOS leaked 35 nA into the lines at ff, 85 C.
* (Switching the boost with it at the pulse's end let its drain node, 0.2 pF, empty into the lines: +12%.)
xbh vddb edb vdd vdd sg13_lv_pmos w=4u l=0.3u m=12
* Each boost: k copies of the line's own PMOS units on pdb/qdb, k of its diode (4u/0.5u, or 16u/0.5u for nb_gm, nb_gmc), a 1u/0.13u pass switch (it
* carries only gate charge) and a 0.5u pull-down on the units' gates.
* nb_gm: 182 units (2.9 pF), its line's own source already 120 uA: k = 1 copy of it (8 PMOS units, one 16u finger)
* charges it at 240 uA, faster than the former 7 x 30 uA
xbgm_m cgm pdb vddb vdd sg13_lv_pmos w=6u l=0.3u m=8
xbgm_c nb_gm qdb cgm vdd sg13_lv_pmos w=6u l=0.3u m=8
xbgm_n nb_gm fc ggm vss sg13_lv_nmos w=1u l=0.13u
xbgm_o ggm fcu vss vss sg13_lv_nmos w=0.5u l=0.13u
xbgm_d nb_gm ggm vss vss sg13_lv_nmos w=16u l=0.5u
* nb_gmc: 154 units (2.5 pF): k = 1, as nb_gm (240 uA against the former 6 x 30 uA)
xbgmc_m cgmc pdb vddb vdd sg13_lv_pmos w=6u l=0.3u m=8
xbgmc_c nb_gmc qdb cgmc vdd sg13_lv_pmos w=6u l=0.3u m=8
xbgmc_n nb_gmc fc ggmc vss sg13_lv_nmos w=1u l=0.13u
xbgmc_o ggmc fcu vss vss sg13_lv_nmos w=0.5u l=0.13u
xbgmc_d nb_gmc ggmc vss vss sg13_lv_nmos w=16u l=0.5u
* nb_buf: 130 units (2.1 pF, two wq_buf of 64 + 1 units): k = 4
xbbuf_m cbuf pdb vddb vdd sg13_lv_pmos w=6u l=0.3u m=8
xbbuf_c nb_buf qdb cbuf vdd sg13_lv_pmos w=6u l=0.3u m=8
xbbuf_n nb_buf fc gbuf vss sg13_lv_nmos w=1u l=0.13u
xbbuf_o gbuf fcu vss vss sg13_lv_nmos w=0.5u l=0.13u
xbbuf_d nb_buf gbuf vss vss sg13_lv_nmos w=4u l=0.5u m=4
* nb_pre: 4 units (0.1 pF) charge in 2 ns from 30 uA: no fast charge

* --- vcm and vg: 15 uA through a diode replica of the mixer switch (L = 0.13u) stacked on Rcm ---
xcm_p scm pd vdd vdd sg13_lv_pmos w=6u l=0.3u
xcm_c vg qd scm vdd sg13_lv_pmos w=6u l=0.3u
* replica 4u/0.13u at 3.7 uA/um (gm/ID = 17): VGS = VTH + 23 mV at tt; bulk at vss as in the mixer, so the body effect at vcm is the same
xrep vg vg vcm vss sg13_lv_nmos w=4u l=0.13u
* Rcm: vcm = 15 uA x 19.7 kohm = 0.3 V
xrcm vcm vss vss rppd w=1e-6 l=76e-6
* decoupling: vcm 1 pF (20 ns with Rcm), vg 0.5 pF; pull-downs 1u/0.13u for the disabled state
xccm vcm vss cap_cmim w=26e-6 l=26e-6
xcvg vg vss cap_cmim w=18e-6 l=18e-6
xvg_o vg enb vss vss sg13_lv_nmos w=1u l=0.13u
xcm_o vcm enb vss vss sg13_lv_nmos w=1u l=0.13u

* --- vvar: 15 uA into Rvar on a diode NMOS; vvar = VGS + I Rvar = 0.74 V at tt, 0.65 to 0.80 V over corners ---
* The varactor tunes while its gate-to-channel voltage crosses its VT, so vvar follows an NMOS VGS at the
* varactor's length: 15 uA into Rvar alone gave 0.44 V at cold (ss, -40 C, 20 uA units) where VT is highest,
* and the band codes tuned 16 MHz each and left gaps (docs/notes/wq_bias-vvar-tracking.md)
xvr_p svr pd vdd vdd sg13_lv_pmos w=6u l=0.3u
xvr_c vvar qd svr vdd sg13_lv_pmos w=6u l=0.3u
* Rvar: 15.5 kohm (60 squares): 0.23 V at tt, decoupled by 0.5 pF
xrvar vvar dvr vss rppd w=1e-6 l=60e-6
* diode 1u/0.5u (the varactor's L) at 15 uA: VT + 0.27 V at tt
xdvr dvr dvr vss vss sg13_lv_nmos w=1u l=0.5u
xcvr vvar vss cap_cmim w=18e-6 l=18e-6
xvr_o vvar enb vss vss sg13_lv_nmos w=1u l=0.13u

* --- vsw: vdd/2 from two equal rppd (99 kohm each, 6 uA at 1.2 V), cut by a PMOS switch (2u/0.3u, 2 kohm) when disabled ---
xsw_s tsw enb vdd vdd sg13_lv_pmos w=2u l=0.3u
xrsw1 tsw vsw vss rppd w=0.5e-6 l=192e-6
xrsw2 vsw vss vss rppd w=0.5e-6 l=192e-6
xsw_o vsw enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends wq_bias
