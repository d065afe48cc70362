* wq_stage — the active half of one LC stage (drawn in wq_core): Gm pair on a trimmed tail, Gmc pair, footer.
* Tank p/n (CM = vdd, caps in wq_tank, coil outside); cp/cn: the other stage's tank, wired by wq_core.
* Tails mirror nb_gm / nb_gmc (7.5 uA/um at L=0.5u: a unit of 4u width is 30 uA); trim t3..t0 and half on CMOS levels.
* Fingers as drawn: each gate finger is one device of the extracted netlist, so the fingers are as wide
* as matching and wiring allow (tails 16u = 4 units' width, pairs 6u, footer 20u).
* The tails copy wq_bias's nb_gm/nb_gmc diode, one 16u/0.5u finger at 120 uA: a mirror copies its diode's
* current density only at the diode's finger width (narrow-width effect: a 16u finger at a 4u diode's VGS
* carries 1.43x), so an 8u LSB and a 4u half slice would carry 0.81x and 0.67x their share (tt). Their widths
* are set for their share at tt instead: 9.5u carries 1.01x (0.95x cold, 1.03x slow), 5.5u 1.00x (0.86x cold).
.subckt wq_stage vdd vss en p n cp cn nb_gm nb_gmc t3 t2 t1 t0 half

* Gm pair: 1.15 mA a side at balance, gm/ID about 8 at L=0.13u (fT > 100 GHz); 4 fingers of 6u, two
* groups of two (source, drain, source) a device, ABBA with its partner: each drain shared by two fingers,
* so the tank nets' drain area stays that of the former 8 fingers of 3u;
* gm = 9 mS a device gives -2/gm = -220 ohm against Rp about 600 ohm diff: 2.7x loop gain for a fast start
xm1 p n tg vss sg13_lv_nmos w=24u l=0.13u ng=4
xm2 n p tg vss sg13_lv_nmos w=24u l=0.13u ng=4
* Gmc pair: same device and current as the Gm pair, so that m = I_gmc/I_gm = 1 at code 8 (pre-trim error
* Q/(2 m^2)(dC/C + dL/L), design review R2); fingers as the Gm pair's, ABBA
xm3 p cp tc vss sg13_lv_nmos w=24u l=0.13u ng=4
xm4 n cn tc vss sg13_lv_nmos w=24u l=0.13u ng=4

* Gm tail, fixed slice: 60 units (1.80 mA); unit w=4u l=0.5u is wq_bias's, L=0.5u for ro and matching;
* 15 fingers of 16u (4 units' width a finger: the widest that splits every slice from 64u down evenly)
xmt0 tg nb_gm ts vss sg13_lv_nmos w=240u l=0.5u ng=15
* trim slices, binary: 16/8/4/2 units (LSB = 2 units = 60 uA = 2.6% of I_gm at code 8, design review R1);
* 16u fingers as the fixed slice, the LSB one finger of 9.5u (half a 16u finger's current: see the head)
xmt3 tg g3 ts vss sg13_lv_nmos w=64u l=0.5u ng=4
xmt2 tg g2 ts vss sg13_lv_nmos w=32u l=0.5u ng=2
xmt1 tg g1 ts vss sg13_lv_nmos w=16u l=0.5u ng=1
xmt0b tg g0 ts vss sg13_lv_nmos w=9.5u l=0.5u ng=1
* half-LSB slice: 1 unit (30 uA), 5.5u for a quarter of a 16u finger's current; wired on in stage 2,
* tied off in stage 1 (design review R9)
xmth tg gh ts vss sg13_lv_nmos w=5.5u l=0.5u ng=1
* slice gate switches: pass nb_gm when the bit is 1, clamp the gate to vss when 0; minimum devices
* (they only charge gate capacitance: 64u x 0.5u slice, < 1 pF, in < 5 ns through 1 kohm)
xp3 nb_gm t3 g3 vss sg13_lv_nmos w=1u l=0.13u
xd3 g3 t3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xip3 t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin3 t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 nb_gm t2 g2 vss sg13_lv_nmos w=1u l=0.13u
xd2 g2 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xip2 t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin2 t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 nb_gm t1 g1 vss sg13_lv_nmos w=1u l=0.13u
xd1 g1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xip1 t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin1 t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0 nb_gm t0 g0 vss sg13_lv_nmos w=1u l=0.13u
xd0 g0 t0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xip0 t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin0 t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xph nb_gm half gh vss sg13_lv_nmos w=1u l=0.13u
xdh gh halfb vss vss sg13_lv_nmos w=0.5u l=0.13u
xiph halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u
xinh halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u

* Gmc tail: 76 units (2.28 mA), equal to the Gm tail at code 8; 19 fingers of 16u, as the Gm tail's
xmtc tc nb_gmc ts vss sg13_lv_nmos w=304u l=0.5u ng=19
* footer under all tails, on with en: disabled, the tank (at vdd through the coil) keeps the pairs on
* and the 668 um of tails leaked 8.3 uA a stage at ff, 85 C; stacked on this switch they leak 0.22 uA
* (the switch's DIBL at low VDS and the tails' negative VGS). 300u/0.13u: about 3 ohm, 14 mV at 4.6 mA;
* 15 fingers of 20u, as tall as the tail row it stands in (a switch: its fingers need no matching)
xmf ts en vss vss sg13_lv_nmos w=300u l=0.13u ng=15
.ends wq_stage
