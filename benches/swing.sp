* swing — tank swing of each stage, peak differential, over the operating band at the corner where it
* runs (design review D1): the bench finds the band codes and tuning voltages that put the oscillator at
* 2.400 GHz, the lowest frequency in use, where the tank's C is largest and Rp = (w L)^2/R_s lowest,
* with stage 1's trim at codes 0, 8 and 15 (the test's end and middle codes, design review R11) and
* stage 2 at 7 (its code in the test), and reads both stages' swing there.
* 1. Band codes: the largest code whose vtune = 1.0 V (the top of its range) reaches 2.400 GHz, by
*    bisection at code 8 (the frequency falls as the band code rises), and the code below it (which
*    reaches 2.400 GHz with less bank C and more varactor C), while its vtune = 0.2 V lies below.
* 2. For each band code and trim code: vtune for 2.400 GHz by false position with the Illinois step
*    (the frequency is flat near vtune = 1.0 V) on short runs at a 10 ps step (frequency of 10 periods
*    from the second rising crossing after 9 ns, scaled back by the 0.133% that the 10 ps step reads
*    low), to within 2 MHz of 2402 MHz
*    (the short run reads about 1 MHz above the point's own window at slow).
*    Codes 0 and 15 start from code 8's vtune; their range's ends are code 8's moved by the frequency
*    step the code gives there. A code whose range does not reach 2.400 GHz is printed with reach 0.
* 3. At each point, one run to 24 ns at 5 ps: frequency and both swings in two back-to-back windows of
*    10 periods from the second rising crossing after 14 ns (ngspice's meas extrapolates a crossing
*    between the first two points after td from the two after it: docs/notes/meas-first-crossing.md);
*    benches/figures.py fails a point whose windows differ by more than 2% of
*    swing (not settled, design review D2) or whose later window lies outside 2.397 to 2.4835 GHz.
* Every run starts from a kick of about 0.25 V into stage 1's tank, which puts the swing up within a few
* ns; at slow the tank swing then reads within 0.3% of its value 14 ns later (was a 10 mV kick, searching
* runs of 22 ns and points of 45 ns, all at 5 ps; docs/notes/tune-swing-run-time.md).
* Row swing (judged at the slow corner): the smallest swing of either stage over the points.
* The band's top end (2.4835 GHz) is not read: at a higher frequency Rp is higher and the swing larger.
.param band=3 c1=8 c2=7 vt=0.6 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* a deterministic kick into stage 1's tank alone (3 mA for 0.15 ns, about 0.25 V) starts the oscillator
* with its swing up within a few ns. So large a kick leaves less to the small-signal growth that picks
* the mode (tune keeps 10 mV for its mode check); this bench reads no mode, and at slow, where it runs,
* each point comes up at the band code, vtune and swing that a 10 mV kick gives
* (docs/notes/tune-swing-run-time.md). It does not measure start-up (the startup bench does, from noise).
ikick xdut.ip xdut.in pulse(0 3m 0.1n 50p 50p 100p 1)
.control
save xdut.ip xdut.in xdut.qp xdut.qn
let target = 2402
let tol = 2
* the searching runs step 10 ps, whose trapezoidal rule reads the frequency 0.133% lower than the points'
* 5 ps (3.21 MHz at 2.409 GHz at slow, the same to 0.01 MHz in every window from 4 to 19 ns); their
* readings are scaled back by it
let fstep = 1/(1 - 0.00133)
let nprobe = 0
* --- 1. the largest band code that reaches 2.400 GHz at vtune = 1.0 V, stage 1 at code 8 ---
alterparam c1 = 8
alterparam vt = 1.0
let lo = -1
let hi = 7
let flo = 0
while lo < hi
  let mid = floor((lo + hi + 1)/2)
  alterparam band = $&mid
  reset
  tran 10p 15n 8n 10p
  let vi = v(xdut.ip) - v(xdut.in)
  meas tran p1 when vi=0 rise=2 td=9n
  meas tran p2 when vi=0 rise=12 td=9n
  let fp = 10e-6/(p2 - p1)*fstep
  set fs = "$&fp"
  destroy all
  let fp = $fs
  let nprobe = nprobe + 1
  echo "swingprobe band $&mid vtune 1.0 code1 8 f_mhz $&fp"
  if fp ge 2400
    let lo = mid
    let flo = fp
  else
    let hi = mid - 1
  end
end
if lo lt 0
  echo "swing: no band code reaches 2.400 GHz at vtune 1.0 V"
end
* --- 2 and 3: the band code found and the one below, each trim code ---
let b = lo
let bstop = lo - 2
let f10 = flo
let f02last = 0
while b gt bstop
  if b lt 0
    break
  end
  alterparam band = $&b
  * the bottom of this code's range (vtune = 0.2 V, code 8): it must lie below 2.400 GHz
  alterparam c1 = 8
  alterparam vt = 0.2
  reset
  tran 10p 15n 8n 10p
  let vi = v(xdut.ip) - v(xdut.in)
  meas tran p1 when vi=0 rise=2 td=9n
  meas tran p2 when vi=0 rise=12 td=9n
  let fp = 10e-6/(p2 - p1)*fstep
  set fs = "$&fp"
  destroy all
  let f02 = $fs
  let nprobe = nprobe + 1
  echo "swingprobe band $&b vtune 0.2 code1 8 f_mhz $&f02"
  if f02 gt 2400
    break
  end
  * the top of the range below the first code: the first code's, moved by the step between the bottoms
  if b lt lo
    let f10 = f10 + f02 - f02last
  end
  let f02last = f02
  let v8 = 0
  foreach code 8 0 15
    alterparam c1 = $code
    let reach = 1
    let done = 0
    let n = 0
    if $code eq 8
      let vl = 0.2
      let fl = f02
      let vh = 1.0
      let fh = f10
    else
      * this code's frequency at code 8's vtune, and its range's ends moved by the same step
      alterparam vt = $&v8
      reset
      tran 10p 15n 8n 10p
      let vi = v(xdut.ip) - v(xdut.in)
      meas tran p1 when vi=0 rise=2 td=9n
      meas tran p2 when vi=0 rise=12 td=9n
      let fp = 10e-6/(p2 - p1)*fstep
      set fs = "$&fp"
      destroy all
      let fm = $fs
      let nprobe = nprobe + 1
      echo "swingprobe band $&b vtune $&v8 code1 $code f_mhz $&fm"
      let dstep = fm - f8
      let vm = v8
      if abs(fm - target) le tol
        let done = 1
      else
        if fm gt target
          let vl = 0.2
          let fl = f02 + dstep
          let vh = v8
          let fh = fm
        else
          let vl = v8
          let fl = fm
          let vh = 1.0
          let fh = f10 + dstep
        end
      end
    end
    if done eq 0
      if fh lt target
        let done = 1
        let reach = 0
        let vm = 1.0
      end
    end
    let side = 0
    while done eq 0
      let vm = vl + (target - fl)*(vh - vl)/(fh - fl)
      alterparam vt = $&vm
      reset
      tran 10p 15n 8n 10p
      let vi = v(xdut.ip) - v(xdut.in)
      meas tran p1 when vi=0 rise=2 td=9n
      meas tran p2 when vi=0 rise=12 td=9n
      let fp = 10e-6/(p2 - p1)*fstep
      set fs = "$&fp"
      destroy all
      let fm = $fs
      let nprobe = nprobe + 1
      let n = n + 1
      echo "swingprobe band $&b vtune $&vm code1 $code f_mhz $&fm"
      if abs(fm - target) le tol
        let done = 1
      else
        * Illinois: halve the distance to the target of an end kept twice in a row
        if fm lt target
          let vl = vm
          let fl = fm
          if side eq -1
            let fh = target + (fh - target)/2
          end
          let side = -1
        else
          let vh = vm
          let fh = fm
          if side eq 1
            let fl = target - (target - fl)/2
          end
          let side = 1
        end
        if n ge 6
          let done = 1
          let reach = 0
        end
      end
    end
    if $code eq 8
      let v8 = vm
      let f8 = fm
    end
    if reach eq 0
      echo "swing band $&b vtune $&vm code1 $code reach 0"
    else
      * the point: frequency and both swings in two windows
      alterparam vt = $&vm
      reset
      tran 5p 24n 13n 5p
      let vi = v(xdut.ip) - v(xdut.in)
      let vq = v(xdut.qp) - v(xdut.qn)
      * 21 rising crossings of I from the second after 14 ns: window 1 from the first to the eleventh,
      * window 2 from the eleventh to the twenty-first
      meas tran ti1 when vi=0 rise=2 td=14n
      meas tran ti2 when vi=0 rise=12 td=14n
      meas tran tj2 when vi=0 rise=22 td=14n
      meas tran ih1 max vi from=$&ti1 to=$&ti2
      meas tran il1 min vi from=$&ti1 to=$&ti2
      meas tran qh1 max vq from=$&ti1 to=$&ti2
      meas tran ql1 min vq from=$&ti1 to=$&ti2
      meas tran ih2 max vi from=$&ti2 to=$&tj2
      meas tran il2 min vi from=$&ti2 to=$&tj2
      meas tran qh2 max vq from=$&ti2 to=$&tj2
      meas tran ql2 min vq from=$&ti2 to=$&tj2
      let fa = 10e-6/(ti2 - ti1)
      let fb = 10e-6/(tj2 - ti2)
      let si1 = (ih1 - il1)/2*1000
      let sq1 = (qh1 - ql1)/2*1000
      let si2 = (ih2 - il2)/2*1000
      let sq2 = (qh2 - ql2)/2*1000
      echo "swing band $&b vtune $&vm code1 $code reach 1 f1_mhz $&fa f_mhz $&fb swing_i1_mv $&si1 swing_i_mv $&si2 swing_q1_mv $&sq1 swing_q_mv $&sq2"
      destroy all
    end
  end
  let b = b - 1
end
echo "swingdone probes $&nprobe"
.endc
.end
