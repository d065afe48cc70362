* Supply, band code and vtune of welquad as the tester drives them; included by dut.inc and top.sp,
* so that every bench shows the macro the same pin impedances. Parameters: vdd, band (0..7), vt (V).
* The band pins' source impedance reaches the quadrature error: b2..b0 drive the bank switch gates of
* both tanks, so the pin node couples the two tanks, and an ideal source on it (0 ohm) read 0.20 deg
* less than 1 kohm or a kit sg13g2_buf_2 (these two agree within 0.01 deg; note top-quad-agreement).
vdd vdd 0 {vdd}
* static CMOS pins: each from an ideal level through 1 kohm, the output resistance of a tester's
* driver or a kit cell, so that no pin is an ideal node of the macro
.param b2v={floor(band/4)} b1v={floor(band/2)-2*floor(band/4)} b0v={band-2*floor(band/2)}
vb2 pb2 0 {vdd*b2v}
vb1 pb1 0 {vdd*b1v}
vb0 pb0 0 {vdd*b0v}
rb2 pb2 b2 1k
rb1 pb1 b1 1k
rb0 pb0 b0 1k
* vtune: high impedance input, held as a synthesiser's loop filter holds it: a source through 10 kohm with
* 20 pF at the pin (a small loop-filter capacitor). The varactors pump charge onto their channel node vt as the
* swing grows; from 10 kohm alone vt rose 16 mV and relaxed for 50 ns, moving band 0 at fast 4 MHz in that
* time, so every window had to open late (docs/notes/tune-settling.md)
vvt pvt 0 {vt}
rvt pvt vtune 10k
cvt vtune 0 20p
