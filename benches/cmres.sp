* cmres — the tanks' common-mode resonance against twice the highest oscillation frequency (design review
* G4): the pairs draw a 2f current into the tanks' common mode (the coil halves to their centre tap at vdd
* against the tank nodes' capacitance to vss), which rings where that network resonates near 2f.
* Row cm_resonance: f_cm / (2 f_max) >= 1.3 (benches/figures.py, post). At the macro's DC operating point,
* enabled, both trims at 15 (the most tail current: f_cm 0.7% and 1.6% lower than at codes 8 and 0, tt):
* f_cm is the peak of |Z_cm| = v_cm / i_cm, 1 A of AC common mode into one tank (half into each side),
* v_cm = (v(p) + v(n)) / 2, the other tank free; each tank at band 0 and 7 and vtune 0.2 and 1.0 V, the
* lowest over vtune printed for each tank and band, the lowest of all the figure.
* f_max: band 0, vtune 1.0 V, the highest end of the tuning range. The tanks' differential resonance (the
* zero of Im Y11, Y the inverse of the two tanks' 2 x 2 differential impedance from an AC injection into
* each: a tank with every device and load at its nodes, the other tank's differential voltage held at 0),
* the higher of the two tanks, times 1.11 for the oscillator's offset above it. 1.11 covers the transient's
* frequency at band 0, vtune 1.0 V with both trims at 0 (the largest Gmc/Gm, so the highest frequency):
* 1.0993 of the resonance at tt, 1.1032 fast, 1.0928 slow, 1.0888 cold, 1.1039 at ff, 1.08 V, 85 C (runs of
* this deck with --at osc=1, 2026-12-24), where the tune bench's highest frequency (trims at 8) is the lower:
* 2783.3 MHz at fast (docs/notes/tune-swing-run-time.md) and 2819.2 MHz at ff, 1.08 V, 85 C
* (docs/crossings.md), both with the uncoupled coil and under 1.11 x this deck's resonance (2833 MHz at
* either).
* --at osc=1 also runs that transient (band 0, vtune 1.0 V, trims 0 and 0, tune.sp's kick, step and windows)
* and the post fails if the estimate lies below it.
* Not measured: the common mode's large-signal behaviour (the ripple itself: quad prints it), mismatch, coil
* errors. No benches/channels.inc: the deck sets its own band codes, and so runs at any supply and temperature.
.param band=0 c1=15 c2=15 vt=1.0 ten=0 inv=0 dli=0 dlq=0
* AC injections (A): common mode into tank I or Q, differential into tank I or Q; osc: the transient check
.param cmi=0 cmq=0 dmi=0 dmq=0 osc=0
.csparam cmres_osc={osc}
* the coil's coupling (spice/wq_ind.spice's coil_k; --at coil_k=K sets it), printed with the records
.csparam cmres_k={coil_k}
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* common mode: half into each side of a tank
icip 0 xdut.ip dc 0 ac {cmi/2}
icin 0 xdut.in dc 0 ac {cmi/2}
icqp 0 xdut.qp dc 0 ac {cmq/2}
icqn 0 xdut.qn dc 0 ac {cmq/2}
* differential: into p, out of n
idi xdut.in xdut.ip dc 0 ac {dmi}
idq xdut.qn xdut.qp dc 0 ac {dmq}
* the tune bench's kick (100 uA for 0.1 ns into stage 1's tank), for the transient check; 0 at DC and in AC
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
* common mode: 2 to 30 GHz in 10 MHz steps (the peak to within 5 MHz; k = 0 puts it near 5 GHz, 0.6 near 10)
foreach b 0 7
  foreach v 0.2 1.0
    foreach t 1 2
      alterparam band = $b
      alterparam vt = $v
      if $t = 1
        alterparam cmi = 1
        alterparam cmq = 0
      else
        alterparam cmi = 0
        alterparam cmq = 1
      end
      reset
      ac lin 2801 2e9 30e9
      if $t = 1
        let zcm = mag((v(xdut.ip) + v(xdut.in))/2)
      else
        let zcm = mag((v(xdut.qp) + v(xdut.qn))/2)
      end
      meas ac fcm max_at zcm from=2e9 to=30e9
      meas ac zpk max zcm from=2e9 to=30e9
      let fcm_mhz = fcm/1e6
      echo "cmres tank $t band $b vtune $v fcm_mhz $&fcm_mhz zcm_ohm $&zpk flo_mhz 2000 fhi_mhz 30000"
      destroy all
    end
  end
end
* differential: band 0, vtune 1.0 V, 1.5 to 4 GHz in 2.5 MHz steps, one tank driven a run
alterparam cmi = 0
alterparam cmq = 0
alterparam band = 0
alterparam vt = 1.0
alterparam dmi = 1
reset
ac lin 1001 1.5e9 4e9
let za11 = v(xdut.ip) - v(xdut.in)
let za21 = v(xdut.qp) - v(xdut.qn)
set first = $curplot
alterparam dmi = 0
alterparam dmq = 1
reset
ac lin 1001 1.5e9 4e9
let z12 = v(xdut.ip) - v(xdut.in)
let z22 = v(xdut.qp) - v(xdut.qn)
let z11 = {$first}.za11
let z21 = {$first}.za21
let det = z11*z22 - z12*z21
let b11 = imag(z22/det)
let b22 = imag(z11/det)
* below resonance the tank is inductive (B < 0), above it capacitive
meas ac fres1 when b11=0 rise=1
meas ac fres2 when b22=0 rise=1
let fres_i = fres1/1e6
let fres_q = fres2/1e6
* the oscillator's offset above its tanks' resonance (head comment)
let offset = 1.11
echo "cmdiff band 0 vtune 1.0 fres_i_mhz $&fres_i fres_q_mhz $&fres_q offset $&offset coil_k $&cmres_k"
* the transient check (--at osc=1): the oscillator itself at band 0, vtune 1.0 V, both trims at 0
if cmres_osc > 0.5
  alterparam dmq = 0
  alterparam c1 = 0
  alterparam c2 = 0
  reset
  save out_ip out_in out_qp out_qn
  tran 5p 24n 14n 5p
  let vi = v(out_ip) - v(out_in)
  let vq = v(out_qp) - v(out_qn)
  * tune.sp's windows: 8 periods from the second rising crossing after 15 ns, then 8 more
  meas tran ti1 when vi=0 rise=2 td=15n
  meas tran ti2 when vi=0 rise=10 td=15n
  meas tran tj2 when vi=0 rise=18 td=15n
  meas tran tq1 when vq=0 rise=1 td=$&ti2
  let f1 = 8e-6/(ti2 - ti1)
  let f2 = 8e-6/(tj2 - ti2)
  let lag = (tq1 - ti2)*f2*1e6*360
  echo "cmosc band 0 vtune 1.0 c1 0 c2 0 f1_mhz $&f1 f_mhz $&f2 q_lag_deg $&lag"
end
.endc
.end
