* curve_tune — tuning curve of one band code (--at band=0..7): frequency and output swing against vtune
* from 0 to 1.2 V, middle trim codes (8/8). A datasheet curve (make curves, benches/curves.toml), no row.
* Each point is run as tune.sp runs its points (the same pins, kick, 5 ps step, 24 ns and windows of 8
* periods from 15 ns, so that its points at 0.2 and 1.0 V repeat tune's), and reads its frequency and
* output swing in two back-to-back windows; benches/curve_records.py marks a point whose windows differ
* by more than 1 MHz or 2% of swing as not settled. q_lag_deg: Q's lag behind I at the outputs (about
* 90 deg with Q lagging, about 270 with Q leading).
* Does not measure phase noise or the tuning gain's small-signal value.
.param band=0 c1=8 c2=8 vt=0.2 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
* the band code as a vector for the records (--at band=K overrides the .param above)
.csparam bandc={band}
ven en 0 {vdd}
vck ck 0 0
* the tune bench's kick: 100 uA for 0.1 ns into stage 1's tank (about 10 mV); both modes start alike
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save out_ip out_in out_qp out_qn
let n = 0
foreach v 0 0.2 0.4 0.6 0.8 1.0 1.2
  alterparam vt = $v
  reset
  tran 5p 24n 14n 5p
  let vi = v(out_ip) - v(out_in)
  let vq = v(out_qp) - v(out_qn)
  * 17 rising crossings of I from the second after 15 ns (docs/notes/meas-first-crossing.md): window 1
  * from the first to the ninth, window 2 from the ninth to the seventeenth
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
  let lag = (tq1 - ti2)*f2*1e6*360
  echo "curvetune band $&bandc vtune $v f1_mhz $&f1 f_mhz $&f2 out1_mv $&a1 out_mv $&a2 q_lag_deg $&lag"
  destroy all
  let n = n + 1
end
echo "points = $&n"
.endc
.end
