* startup — enable to 90% of the final amplitude, over 5 noise records of the tanks (design review R3).
* en steps at 5 ns through a kit cell; bias, fast charge and oscillator start from rest (operating
* point with en low). The amplitude is stage 1's tank, peak differential (the buffers limit).
* Row startup: the worst t90 over the records (ns from en's edge), 90% of the final amplitude, read
* in the last of two 10 ns windows (70 and 80 ns: 65 and 75 ns after en, 18 ns after the slowest t90 seen,
* 52 ns at cold); benches/figures.py (post) counts a record whose windows differ by more than 2% as not
* settled, t90 = 1000 ns (design review D2), so a slower start fails rather than reads short. Row startup_sequence:
* records after which Q leads I. One record a run; benches/figures.py makes the figures.
* Not measured: start-up under supply ramps (the biasup bench covers the reference).
.param band=3 c1=8 c2=7 vt=0.6 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
* gear integration here: at en's edge the trapezoidal rule stalls (timestep too small) as the bias's
* fast charge switches on
.options method=gear
* en from a pulse source through a kit buffer: real edges, as the radio's controller drives it
ven pen 0 pulse(0 {vdd} 5n 100p 100p 1 2)
xenb en pen vdd 0 sg13g2_buf_2
vck ck 0 0
* tank noise, seeded: white current noise of the density 4kT/Rp (Rp about 600 ohm, 2.8e-23 A^2/Hz),
* held for 100 ps a sample (flat to 5 GHz): 0.38 uA rms into each tank. Five independent records
* of the run's seeded generator (one trrandom source each); the parameter kN switches record N on
* for a run, so the five runs start from five different noise records.
.param k1=1 k2=0 k3=0 k4=0 k5=0
ini1 xdut.ip xdut.in dc 0 trrandom(2 100p 0 {0.38u*k1} 0)
ini2 xdut.ip xdut.in dc 0 trrandom(2 100p 0 {0.38u*k2} 0)
ini3 xdut.ip xdut.in dc 0 trrandom(2 100p 0 {0.38u*k3} 0)
ini4 xdut.ip xdut.in dc 0 trrandom(2 100p 0 {0.38u*k4} 0)
ini5 xdut.ip xdut.in dc 0 trrandom(2 100p 0 {0.38u*k5} 0)
inq1 xdut.qp xdut.qn dc 0 trrandom(2 100p 0 {0.38u*k1} 0)
inq2 xdut.qp xdut.qn dc 0 trrandom(2 100p 0 {0.38u*k2} 0)
inq3 xdut.qp xdut.qn dc 0 trrandom(2 100p 0 {0.38u*k3} 0)
inq4 xdut.qp xdut.qn dc 0 trrandom(2 100p 0 {0.38u*k4} 0)
inq5 xdut.qp xdut.qn dc 0 trrandom(2 100p 0 {0.38u*k5} 0)
.control
save xdut.ip xdut.in xdut.qp xdut.qn en
foreach seed 1 2 3 4 5
  alterparam k1 = 0
  alterparam k2 = 0
  alterparam k3 = 0
  alterparam k4 = 0
  alterparam k5 = 0
  alterparam k$seed = 1
  reset
  * 10 ps: at 20 ps gear's damping read the final amplitude 5% low (cold, seed 1: 460 against 485 mV) and
  * took only 15% less time, its step being set by the error control more than by the 10 ps bound
  tran 10p 90n 0 10p
  let vi = v(xdut.ip) - v(xdut.in)
  let vq = v(xdut.qp) - v(xdut.qn)
  meas tran ten when v(en)=0.6 rise=1
  meas tran a1 max vi from=70n to=80n
  meas tran a2 max vi from=80n to=90n
  let a90 = 0.9*a2
  meas tran t90 when vi=$&a90 rise=1
  let t = (t90 - ten)*1e9
  * the mode check's 20 periods from the second rising crossing after 80 ns (ngspice's meas extrapolates
  * one between the first two points after td from the two after it: docs/notes/meas-first-crossing.md)
  meas tran ti1 when vi=0 rise=2 td=80n
  meas tran ti2 when vi=0 rise=22 td=80n
  meas tran tq1 when vq=0 rise=1 td=$&ti1
  let per = (ti2 - ti1)/20
  let lag = (tq1 - ti1)/per*360
  echo "startup seed $seed t90_ns $&t q_lag_deg $&lag amp1_v $&a1 amp_v $&a2"
  destroy all
end
.endc
.end
