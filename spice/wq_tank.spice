* wq_tank — the passive half of one LC stage (schematic): fixed MIMs, 3-bit band bank, varactors, tank wire load.
* Tank p/n (CM = vdd from the coil's centre tap); band b2..b0 CMOS; vtune 0.2..1.0 V; vvar, vsw from wq_bias.
* With en = 0 every bank gate and drain bias is low (design review R5).
.subckt wq_tank vdd vss en p n vtune vvar vsw b2 b1 b0

* fixed tank capacitance: two MIMs with swapped plates (symmetric load), 2 x 0.33 pF = 0.66 pF diff;
* with about 0.26 pF diff of devices and wiring the tank resonates 6% below 2.44 GHz (design review R3, R4)
xcf1 p n cap_cmim w=14.83e-6 l=14.83e-6
xcf2 n p cap_cmim w=14.83e-6 l=14.83e-6

* band bank, 3 bits binary: per side 84/168/336 fF in series through a differential NMOS switch
* (42/84/168 fF diff, about 37 fF diff a step after the off switches' residue: 7 steps + the
* varactor's range span 2.22 to 2.67 GHz at tt); switch Ron for Q_switch >= 40 at 2.4 GHz:
* bit 0 13.2u (about 40 ohm), doubled each bit
xcb0p p x0p cap_cmim w=7.48e-6 l=7.48e-6
xcb0n n x0n cap_cmim w=7.48e-6 l=7.48e-6
xsw0 x0p b0 x0n vss sg13_lv_nmos w=13.2u l=0.13u ng=4
xcb1p p x1p cap_cmim w=10.58e-6 l=10.58e-6
xcb1n n x1n cap_cmim w=10.58e-6 l=10.58e-6
xsw1 x1p b1 x1n vss sg13_lv_nmos w=26.4u l=0.13u ng=8
xcb2p p x2p cap_cmim w=14.97e-6 l=14.97e-6
xcb2n n x2n cap_cmim w=14.97e-6 l=14.97e-6
xsw2 x2p b2 x2n vss sg13_lv_nmos w=52.8u l=0.13u ng=16
* switch drain bias (design review R5, R6): rppd (21 kohm, Q of the off branch > 40) to a return node r_k
* that is vsw (about vdd/2) when the bit is off and en = 1, and vss when the bit is on or en = 0,
* so no on-switch or disabled bank draws current and no off-switch sees vdd + swing
xrb0p x0p r0 vss rppd w=0.5e-6 l=40e-6
xrb0n x0n r0 vss rppd w=0.5e-6 l=40e-6
xrb1p x1p r1 vss rppd w=0.5e-6 l=40e-6
xrb1n x1n r1 vss rppd w=0.5e-6 l=40e-6
xrb2p x2p r2 vss rppd w=0.5e-6 l=40e-6
xrb2n x2n r2 vss rppd w=0.5e-6 l=40e-6
* return drivers: r_k = NOR(b_k, enb) with its pull-up stack sourced from vsw, so r_k is vsw when the
* bit is off and en = 1, and vss when the bit is on or en = 0; the node carries no DC current, so
* minimum devices serve; the PMOS stack sits in an n-well at vsw (no body effect at 0.6 V of VSG)
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr0a r0a b0 vsw vsw sg13_lv_pmos w=2u l=0.13u
xnr0b r0 enb r0a vsw sg13_lv_pmos w=2u l=0.13u
xnr0c r0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr0d r0 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr1a r1a b1 vsw vsw sg13_lv_pmos w=2u l=0.13u
xnr1b r1 enb r1a vsw sg13_lv_pmos w=2u l=0.13u
xnr1c r1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr1d r1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr2a r2a b2 vsw vsw sg13_lv_pmos w=2u l=0.13u
xnr2b r2 enb r2a vsw sg13_lv_pmos w=2u l=0.13u
xnr2c r2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnr2d r2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* varactors: NMOS, S/D on the tuning node vt, gates AC-coupled to the tank through 1.45 pF MIMs
* (coupling C about 4x the varactor's largest C keeps most of its range); W = 64u L = 0.5u gives
* about 90 to 390 fF a side small-signal; with vvar = 0.74 V (tt) and the tank's swing on the gate each
* code tunes 90 to 120 MHz over vtune 0.2 to 1.0 V against 43 to 60 MHz between codes (tune, tt)
xccp p vgp cap_cmim w=31.1e-6 l=31.1e-6
xccn n vgn cap_cmim w=31.1e-6 l=31.1e-6
xvp vt vgp vt vss sg13_lv_nmos w=64u l=0.5u ng=16
xvn vt vgn vt vss sg13_lv_nmos w=64u l=0.5u ng=16
* gate bias from vvar through 21 kohm rppd (Q of the bias branch > 40 at 2.4 GHz)
xrvp vgp vvar vss rppd w=0.5e-6 l=40e-6
xrvn vgn vvar vss rppd w=0.5e-6 l=40e-6
* tuning node: vt is a virtual ground for the differential signal; 10 kohm rppd and 0.5 pF MIM filter
* the tuning input (pole about 30 MHz, far below the loop bandwidth a synthesiser would use)
xrt vtune vt vss rppd w=0.5e-6 l=19e-6
xct vt vss cap_cmim w=18.3e-6 l=18.3e-6

* estimated wire loads: 150 um of top-metal tank route a side (about 15 fF)
xwp p vss cparasitic c=15f
xwn n vss cparasitic c=15f
.ends wq_tank
