* top — the whole circuit with its controller: welquad (every block as transistors) and wq_ctrl
* (Icarus in d_cosim, kit cells at its analog boundary). Stage 1's coil carries the dl that the exact
* phasor solve gives for +3 deg of quadrature error (benches/inject.inc, model/inject.py; design
* review R12). The bench reads the error with the controller idle (pins 8 and 7), runs the
* production test (start), and after done reads the error at the macro outputs with the found codes.
* Each reading is two windows of 20 cycles, read as the quad bench reads them (benches/figures.py
* fails a reading whose windows differ by more than 0.05 deg or 2% of swing: design review D2).
* Rows function_typical and function_corners: |error after| (err_after_deg). Also prints the signed
* errors before and after, the codes, sat and the time the search took (records; benches/figures.py,
* run as post, makes the figures).
* Pins as in every other bench: vdd, band 3 and vtune 0.6 V through benches/pins.inc (the band pins'
* source impedance moves the error: an ideal source there read 0.2 deg below quad, design review D5).
* Time line (about 340 ns at a 10 ps step; was 470 ns: design review D7, the note 'top took 1126 s a
* corner', addendum, and docs/notes/meas-first-crossing.md): a kick near the settled swing, readings
* before from 22 and 31 ns, test_en at 44.2 ns, 8 decisions of 33.3 ns (120 MHz bench clock, 25 ns from
* each trial's code to the comparator's clock edge), readings from 8 and 17 ns after done.
.param band=3 vt=0.6
.include spice/welquad.spice
.include benches/pins.inc
.include benches/wq_ctrl_io.spice
.include benches/inject.inc
ven en 0 {vdd}
* tester: 120 MHz clock (rising edges at 2.5 ns + 8.333 ns k); reset low from time 0 (the controller's
* outputs are known from the start) to 10 ns; start at 21.7 ns, taken at the edges of 27.5 and 35.8 ns, so
* that test_en rises at the edge of 44.2 ns, after the readings before the search (22 to 41 ns at most).
* With SETTLE = 3 (wq_ctrl's default) each trial code or inv change is held 3 cycles, 25 ns, before
* clk_cmp rises. The phase at the outputs is within 0.03 deg of its final
* value 12 to 14 ns after a 4-LSB trim step; the detector's output follows it through the filter, and at
* cold 25 ns after the search's largest step (8 to 12) it reads the sign of a trial 0.4 LSB from the
* flip with the margin of its ripple (the note 'top took 1126 s a corner', addendum). A decision takes
* 4 cycles, 33.3 ns, 8 decisions 267 ns
vclk clk 0 pulse(0 {vdd} 2.5n 100p 100p 4.0667n 8.3333n)
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vstart start 0 pwl(0 0 21.7n 0 21.8n {vdd})
vp13 p13 0 {vdd}
vp12 p12 0 0
vp11 p11 0 0
vp10 p10 0 0
vp23 p23 0 0
vp22 p22 0 {vdd}
vp21 p21 0 {vdd}
vp20 p20 0 {vdd}
xctl vdd 0 clk rst_n start cmp t13 t12 t11 t10 t23 t22 t21 t20 test_en inv clk_cmp done sat
+ c13 c12 c11 c10 c23 c22 c21 c20 p13 p12 p11 p10 p23 p22 p21 p20 wq_ctrl_io
xdut vdd 0 en vtune b2 b1 b0 t13 t12 t11 t10 t23 t22 t21 t20 test_en inv clk_cmp cmp out_ip out_in out_qp out_qn
+ welquad dli={dl_inj} dlq=0
cl1 out_ip 0 150f
cl2 out_in 0 150f
cl3 out_qp 0 150f
cl4 out_qn 0 150f
* a deterministic kick into stage 1's tank alone (2.5 mA for 0.1 ns, about 0.5 V peak differential on
* it, near its settled swing at cold) starts the oscillator without the 20 ns of growth from a 10 mV kick;
* stage 2 starts from rest, so neither mode is favoured. This bench does not measure start-up (the
* startup bench starts it from seeded noise)
ikick xdut.ip xdut.in pulse(0 2.5m 0.1n 50p 50p 100p 1)
.control
save out_ip out_in out_qp out_qn done sat inv test_en clk_cmp cmp c13 c12 c11 c10 c23 c22 c21 c20 t13 t12 t11 t10
* run until done (at most 1 us: the longest search, with the rail repeat, takes 20 decisions, 667 ns from
* 44.2 ns), then 27 ns more with the found codes
* at a 10 ps step: at 13, 16 and 20 ps the step control held the step near 12 ps at tt and rejected 870
* to 3250 points in 120 ns, for no less time (docs/notes/meas-first-crossing.md); an earlier failure at 20 ps
* (fast: 1.806 then 1.877 deg before the search) was the reading's first crossing, not the step
stop when v(done) > 0.6
tran 10p 1u 0 10p
let tdone = time[length(time)-1]
let tend = tdone + 27e-9
delete all
stop when time > $&tend
resume
let vi = v(out_ip) - v(out_in)
let vq = v(out_qp) - v(out_qn)
* the controller must still be idle at the end of the readings before the search
meas tran tten when v(test_en)=0.6 rise=1
* readings: windows from 22 and 31 ns (before), and from 8 and 17 ns after done (the found codes
* were applied at done); each as in the quad bench: Q's crossing after each of 20 crossings of I,
* averaged, relative to I's (echo prints 6 digits: an absolute time keeps 10 ps at 1 us); every count
* starts at the second rising crossing after the window's start, as in the quad bench
let ta0 = tdone + 8e-9
let tb0 = tdone + 17e-9
let wn = 0
foreach tw 22e-9 31e-9 $&ta0 $&tb0
  let k = 1
  let acc = 0
  while k <= 20
    let kk = k + 1
    meas tran ta when vi=0 rise=$&kk td=$tw
    meas tran tb when vq=0 rise=1 td=$&ta
    let acc = acc + tb - ta
    let k = k + 1
  end
  meas tran t1 when vi=0 rise=2 td=$tw
  meas tran t2 when vi=0 rise=22 td=$tw
  meas tran ih max vi from=$&t1 to=$&t2
  meas tran il min vi from=$&t1 to=$&t2
  meas tran qh max vq from=$&t1 to=$&t2
  meas tran ql min vq from=$&t1 to=$&t2
  let dq = acc/20
  let spn = t2 - t1
  let oi = (ih - il)/2*1000
  let oq = (qh - ql)/2*1000
  let part = floor(wn/2)
  let w = wn - 2*part + 1
  let tdn = t1*1e9
  echo "topwin after $&part win $&w td_ns $&tdn dq $&dq span $&spn ncyc 20 out_i_mv $&oi out_q_mv $&oq"
  let wn = wn + 1
end
* codes and sat at the end of the run (logic levels 0/vdd)
let n = length(time) - 1
let k1 = 8*(v(c13)[n] gt 0.6) + 4*(v(c12)[n] gt 0.6) + 2*(v(c11)[n] gt 0.6) + (v(c10)[n] gt 0.6)
let k2 = 8*(v(c23)[n] gt 0.6) + 4*(v(c22)[n] gt 0.6) + 2*(v(c21)[n] gt 0.6) + (v(c20)[n] gt 0.6)
let ks = v(sat)[n] gt 0.6
let tsearch = (tdone - tten)*1e9
let tidle = tten*1e9
echo "top code1 $&k1 code2 $&k2 sat $&ks search_ns $&tsearch test_en_ns $&tidle"
set wr_singlescale
wrdata top_wave.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(t13) v(t12) v(t11) v(t10) v(inv) v(done) v(cmp)
.endc
.end
