* curve_startup - stage 1's amplitude against time after enable: the startup bench's first noise record
* (startup.sp's first record, seed 1 of its run), its envelope read as the largest differential tank voltage in each 1 ns from 0 to
* 90 ns. A datasheet curve (make curves, benches/curves.toml), no row. en steps at 5 ns through a kit cell;
* bias, fast charge and oscillator start from rest, as in startup.sp. Also printed: t90 (ns from en's
* edge to 90% of the amplitude of the last 10 ns window), as startup.sp reads it for this record.
* Does not measure the other records or supply ramps (startup.sp and biasup.sp do).
.param band=3 c1=8 c2=7 vt=0.6 ten=0 inv=0 dli=0 dlq=0
.include benches/dut.inc
* gear integration, as in startup.sp (the trapezoidal rule stalls at en's edge)
.options method=gear
ven pen 0 pulse(0 {vdd} 5n 100p 100p 1 2)
xenb en pen vdd 0 sg13g2_buf_2
vck ck 0 0
* startup.sp's tank noise sources, all ten, with its first record on (k1 = 1) and the others at zero
* amplitude, so that the run's seeded generator gives the same record as startup.sp's first run: 0.38 uA
* rms into each tank, 100 ps a sample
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
save xdut.ip xdut.in en
* startup.sp's 10 ps step
tran 10p 90n 0 10p
let vi = v(xdut.ip) - v(xdut.in)
meas tran ten when v(en)=0.6 rise=1
meas tran a2 max vi from=80n to=90n
let a90 = 0.9*a2
meas tran t90 when vi=$&a90 rise=1
let t = (t90 - ten)*1e9
let tenns = ten*1e9
echo "curvestartend t90_ns $&t ten_ns $&tenns amp_v $&a2"
echo "t90_ns = $&t"
let k = 0
while k < 90
  let ta = k*1n
  let tb = (k + 1)*1n
  let tn = k + 1
  meas tran ak max vi from=$&ta to=$&tb
  let am = ak*1000
  echo "curvestart t_ns $&tn amp_mv $&am"
  let k = k + 1
end
.endc
.end
