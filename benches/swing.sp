* swing — tank swing of each stage, peak differential, over the operating band at the corner where it
* runs (design review D1): the bench finds the band codes and tuning voltages that put the oscillator at
* 2.400 GHz, the lowest frequency in use, where the tank's C is largest and Rp = (w L)^2/R_s lowest,
* with stage 1's trim at codes 0, 8 and 15 (the test's end and middle codes, design review R11) and
* stage 2 at 7 (its code in the test), and reads both stages' swing there.
* 1. Band codes: the largest code whose vtune = 1.0 V (the top of its range) reaches 2.400 GHz, by
*    bisection at code 8 (the frequency falls as the band code rises), and the code below it (which
*    reaches 2.400 GHz with less bank C and more varactor C), while its vtune = 0.2 V lies below.
* 2. For each band code and trim code: vtune for 2.400 GHz by false position with the Illinois step
*    (the frequency is flat near vtune = 1.0 V) on short runs (frequency of 12 periods from 16 ns), to
*    within 2 MHz of 2402 MHz (the short run reads about 1 MHz above the settled window at slow).
*    Codes 0 and 15 start from code 8's vtune; their range's ends are code 8's moved by the frequency
*    step the code gives there. A code whose range does not reach 2.400 GHz is printed with reach 0.
* 3. At each point, one run to 45 ns: frequency and both swings in two windows of 15 periods (from 26
*    and 38 ns); benches/figures.py fails a point whose windows differ by more than 2% of
*    swing (not settled, design review D2) or whose later window lies outside 2.397 to 2.4835 GHz.
* Row swing (judged at the slow corner): the smallest swing of either stage over the points.
* The band's top end (2.4835 GHz) is not read: at a higher frequency Rp is higher and the swing larger.
.param band=3 c1=8 c2=7 vt=0.6 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* a small deterministic kick (100 uA for 0.1 ns, about 10 mV on the tank) starts the oscillator;
* this bench does not measure start-up (the startup bench starts it from seeded noise)
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save xdut.ip xdut.in xdut.qp xdut.qn
let target = 2402
let tol = 2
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
  tran 5p 22n 15n 5p
  let vi = v(xdut.ip) - v(xdut.in)
  meas tran p1 when vi=0 rise=1 td=16n
  meas tran p2 when vi=0 rise=13 td=16n
  let fp = 12e-6/(p2 - p1)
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
  tran 5p 22n 15n 5p
  let vi = v(xdut.ip) - v(xdut.in)
  meas tran p1 when vi=0 rise=1 td=16n
  meas tran p2 when vi=0 rise=13 td=16n
  let fp = 12e-6/(p2 - p1)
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
      tran 5p 22n 15n 5p
      let vi = v(xdut.ip) - v(xdut.in)
      meas tran p1 when vi=0 rise=1 td=16n
      meas tran p2 when vi=0 rise=13 td=16n
      let fp = 12e-6/(p2 - p1)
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
      tran 5p 22n 15n 5p
      let vi = v(xdut.ip) - v(xdut.in)
      meas tran p1 when vi=0 rise=1 td=16n
      meas tran p2 when vi=0 rise=13 td=16n
      let fp = 12e-6/(p2 - p1)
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
      tran 5p 45n 25n 5p
      let vi = v(xdut.ip) - v(xdut.in)
      let vq = v(xdut.qp) - v(xdut.qn)
      meas tran ti1 when vi=0 rise=1 td=26n
      meas tran ti2 when vi=0 rise=16 td=26n
      meas tran tj1 when vi=0 rise=1 td=38n
      meas tran tj2 when vi=0 rise=16 td=38n
      meas tran ih1 max vi from=$&ti1 to=$&ti2
      meas tran il1 min vi from=$&ti1 to=$&ti2
      meas tran qh1 max vq from=$&ti1 to=$&ti2
      meas tran ql1 min vq from=$&ti1 to=$&ti2
      meas tran ih2 max vi from=$&tj1 to=$&tj2
      meas tran il2 min vi from=$&tj1 to=$&tj2
      meas tran qh2 max vq from=$&tj1 to=$&tj2
      meas tran ql2 min vq from=$&tj1 to=$&tj2
      let fa = 15e-6/(ti2 - ti1)
      let fb = 15e-6/(tj2 - tj1)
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
