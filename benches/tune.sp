* tune — frequency plan: every band code at vtune 0.2 and 1.0 V, middle trim codes (8/8).
* Rows tune_2400 and tune_2483: for each band end, the largest over band codes of how far it lies
* inside that code's tuning range (MHz; negative: no code reaches it), and tune_sequence: points
* with Q leading I (design review R3). Each point reads its frequency and output swing in two
* back-to-back windows of 8 periods, the first from 15 ns; benches/figures.py (post) fails a point
* whose windows differ by more than 1 MHz or 2% of swing (not settled, design review D2) and makes
* the figures from the later.
* What sets the windows (docs/notes/tune-swing-run-time.md): from the 10 mV kick the swing is up
* within 5 to 9 ns at fast and cold, and three things then settle over 10 ns or more: the varactors'
* channel node vt, onto which they pump charge as the swing grows and which relaxes through the tuning
* filter into the vtune pin held by 20 pF (benches/pins.inc, docs/notes/tune-settling.md); the
* swing's overshoot after start-up (about 4% at cold); and the beat of the two modes where they lie
* closest (band 0, vtune 1.0 V at fast: Q's lag still swings +-3 deg at 20 ns). Windows of 8 periods
* average that beat as 15 do, where 10 or 12 read it as +-2.5 MHz. Each point runs 24 ns (was 39,
* windows of 15 periods from 20 and 30 ns).
* Does not measure tuning gain between the ends or phase noise.
.param band=0 c1=8 c2=8 vt=0.2 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* a small deterministic kick into stage 1's tank alone (100 uA for 0.1 ns, about 10 mV) starts the
* oscillator: it excites both modes alike, and the small-signal growth that follows lets the wanted one
* win as from noise. A kick of 0.04 to 0.25 V skips that: at fast, band 0, vtune 1.0 V, 0.5 to 1 mA left
* the two modes beating for over 18 ns and 3 mA brought the oscillator up with Q leading at 2497 MHz
* (docs/notes/tune-swing-run-time.md). This bench does not measure start-up (the startup bench starts it
* from seeded noise).
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save out_ip out_in out_qp out_qn
let code = 0
while code < 8
  foreach v 0.2 1.0
    alterparam band = $&code
    alterparam vt = $v
    reset
    tran 5p 24n 14n 5p
    let vi = v(out_ip) - v(out_in)
    let vq = v(out_qp) - v(out_qn)
    * 17 rising crossings of I from 15 ns: window 1 from the first to the ninth, window 2 from the
    * ninth to the seventeenth (24 ns holds them down to 2.1 GHz); counted from the second crossing
    * after 15 ns, since ngspice's meas extrapolates one between the first two points after td from the
    * two after it (docs/notes/meas-first-crossing.md)
    meas tran ti1 when vi=0 rise=2 td=15n
    meas tran ti2 when vi=0 rise=10 td=15n
    meas tran tj2 when vi=0 rise=18 td=15n
    meas tran tq1 when vq=0 rise=1 td=$&ti2
    meas tran ah1 max vi from=$&ti1 to=$&ti2
    meas tran al1 min vi from=$&ti1 to=$&ti2
    meas tran ah2 max vi from=$&ti2 to=$&tj2
    meas tran al2 min vi from=$&ti2 to=$&tj2
    let f1 = 8e-6/(ti2 - ti1)
    let f2 = 8e-6/(tj2 - ti2)
    let a1 = (ah1 - al1)/2*1000
    let a2 = (ah2 - al2)/2*1000
    * Q's first rising crossing after I's: 0 to 180 deg when Q lags
    let lag = (tq1 - ti2)*f2*1e6*360
    echo "tune band $&code vtune $v f1_mhz $&f1 f_mhz $&f2 out1_mv $&a1 out_mv $&a2 q_lag_deg $&lag"
    destroy all
  end
  let code = code + 1
end
.endc
.end
