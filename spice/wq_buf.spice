* wq_buf - CML output buffer, one per phase (I and Q).
* In: tank (CM = vdd, 0.6..1.0 V peak diff), AC-coupled. Out: >= 0.55 V peak diff into 150 fF + mux at tt.
* Bias: tail 85 NMOS units (2.55 mA) from nb; each gate biased from the opposite output through a divider to
* vdd (vdd - 0.30 V), which holds the output's DC offset down; en = 0 (and nb = vss) cuts it all.
.subckt wq_buf vdd vss inp inn outp outn nb en
* input coupling: 218 fF against about 25 fF of pair gate passes 0.87 of the tank swing and shows the tank
* about 25 fF a side (24.9 fF with 14.1 kohm at tt, large-signal; 23.5 fF with 1.92 mA of tail); it lets
* the gates sit at vdd - 0.3 V so no device sees over 1.5 V at 1.32 V (tank vdd +- 0.5 V)
xcip inp gp cap_cmim w=12e-6 l=12e-6
xcin inn gn cap_cmim w=12e-6 l=12e-6
* gate bias: each gate through 24.5 kohm, as to the fixed bias before (the tank sees the same 8% of its
* loss, 14.1 kohm a side in all at tt, and no more resistor body), from a node set by a divider from the
* opposite output (44.8 kohm) and from vdd (54.1 kohm): vdd - 0.547 x 0.55 V = vdd - 0.30 V, and the
* output's DC is fed back to the pair (gp from outn: a low outn lowers gp). The quadrature read at the
* outputs' rising crossings moves with each output's DC offset over its swing, and the output pole
* magnifies it (the DC sees the whole load, the carrier is cut 1.9x): the buffers' mismatch, the
* pair's most, gave up to 3.96 deg at cold (2.2 deg rms over the samples); with this loop and the tail
* and loads below 0.56 deg rms (note "wq_buf: the buffers' mismatch took quad_error over 3 deg at cold").
* 24.5 kohm x 218 fF = 5 ns (corner 30 MHz, far below 2.3 GHz)
xrgp gp bp vss rppd w=0.5e-6 l=48e-6
xrgn gn bn vss rppd w=0.5e-6 l=48e-6
xr1p bp outn vss rppd w=0.5e-6 l=87e-6
xr2p bp vdd vss rppd w=0.5e-6 l=105e-6
xr1n bn outp vss rppd w=0.5e-6 l=87e-6
xr2n bn vdd vss rppd w=0.5e-6 l=105e-6
* 200 fF across the two bias nodes holds them against the carrier that comes through the gate resistors
* and from the outputs (the divider's own 24.5 kohm gives a 16 MHz corner on it)
xcb bp bn cap_cmim w=11.5e-6 l=11.5e-6
* pair: 16 um at L = 0.13 um steers the tail with the tank's swing at its gates, small enough to keep the
* input at 25 fF a side; 4 fingers of 4 um. A pair of the same area at L = 0.26 um took
* none of the offset off (its share from L's spread is small) and lost 20% of the swing at cold
xm1 outn gp tail vss sg13_lv_nmos w=16u l=0.13u ng=4
xm2 outp gn tail vss sg13_lv_nmos w=16u l=0.13u ng=4
* tail: 85 units of 30 uA = 2.55 mA, with 430 ohm loads: w R C = 1.6 with about 240 fF a side (150 fF load,
* 10 fF of wire, the mux and its own drains), against 2.4 with 650 ohm and 1.92 mA; the swing grows by about
* 12% (cold and tt) and a DC offset counts 1.4x less against it. Two buffers: 6.1 mW at tt by the units (the
* power bench read 1.1 mW more than with 1.92 mA)
xmt tail nb ts vss sg13_lv_nmos w=4u l=0.5u m=85
* footer, on with en: disabled, the gates go to vdd, the pair stays on and the 340 um of tail would leak over
* 1 uA a buffer at tt, 85 C; stacked on this switch it leaks a few nA. 120u/0.13u: about 7 ohm, 18 mV at 2.55 mA
xmf ts en vss vss sg13_lv_nmos w=120u l=0.13u ng=24
* loads: 430 ohm (w = 6 um, l = 9.66 um; 58 um2 against 9.5 um2, for 0.25% sigma a resistor against 0.57%);
* output CM vdd - 0.55 V keeps the pair out of deep triode at the gate peaks
xrlp vdd outp vss rppd w=6e-6 l=9.66e-6
xrln vdd outn vss rppd w=6e-6 l=9.66e-6
.ends wq_buf
