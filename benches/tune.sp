* tune — frequency plan: every band code at vtune 0.2 and 1.0 V, middle trim codes (8/8).
* Rows tune_2400 and tune_2483: for each band end, the largest over band codes of how far it lies
* inside that code's tuning range (MHz; negative: no code reaches it), and tune_sequence: points
* with Q leading I (design review R3). Each point reads its frequency and output swing in two windows
* of 15 periods (from 20 and 30 ns); benches/figures.py (post) fails a point whose windows differ by
* more than 1 MHz or 2% of swing (not settled, design review D2) and makes the figures from the later.
* What settles last is the varactors' channel node vt: as the swing grows they pump charge onto it, and it
* relaxes through the tuning filter into the vtune pin, which the pins' 20 pF holds (benches/pins.inc); from
* 10 kohm alone, band 0 at 0.2 V at fast still moved 1.2 MHz between windows from 25 and 35 ns; with the
* 20 pF 0.6 MHz from 20 to 30 ns, and the swing 0.6% (docs/notes/tune-settling.md).
* Does not measure tuning gain between the ends or phase noise.
.param band=0 c1=8 c2=8 vt=0.2 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* a small deterministic kick (100 uA for 0.1 ns, about 10 mV on the tank) starts the oscillator;
* this bench does not measure start-up (the startup bench starts it from seeded noise)
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save out_ip out_in out_qp out_qn
let code = 0
while code < 8
  foreach v 0.2 1.0
    alterparam band = $&code
    alterparam vt = $v
    reset
    tran 5p 39n 8n 5p
    let vi = v(out_ip) - v(out_in)
    let vq = v(out_qp) - v(out_qn)
    meas tran ti1 when vi=0 rise=1 td=20n
    meas tran ti2 when vi=0 rise=16 td=20n
    meas tran tj1 when vi=0 rise=1 td=30n
    meas tran tj2 when vi=0 rise=16 td=30n
    meas tran tq1 when vq=0 rise=1 td=$&tj1
    * the window read before the settled check (15 periods from 9 ns), printed to show how far it
    * lay from the settled reading; no row reads it
    meas tran to1 when vi=0 rise=1 td=9n
    meas tran to2 when vi=0 rise=16 td=9n
    let f0 = 15e-6/(to2 - to1)
    meas tran ah1 max vi from=$&ti1 to=$&ti2
    meas tran al1 min vi from=$&ti1 to=$&ti2
    meas tran ah2 max vi from=$&tj1 to=$&tj2
    meas tran al2 min vi from=$&tj1 to=$&tj2
    let f1 = 15e-6/(ti2 - ti1)
    let f2 = 15e-6/(tj2 - tj1)
    let a1 = (ah1 - al1)/2*1000
    let a2 = (ah2 - al2)/2*1000
    * Q's first rising crossing after I's: 0 to 180 deg when Q lags
    let lag = (tq1 - tj1)*f2*1e6*360
    echo "tune band $&code vtune $v f_old_mhz $&f0 f1_mhz $&f1 f_mhz $&f2 out1_mv $&a1 out_mv $&a2 q_lag_deg $&lag"
    destroy all
  end
  let code = code + 1
end
.endc
.end
