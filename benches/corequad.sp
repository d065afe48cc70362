* corequad — quadrature error of the drawn core at its tanks, before trim (row core_quad_error of wq_core).
* The core (wq_core, extracted from its layout in the wq_core configuration) with the blocks around it as
* schematics, included here: its tanks (wq_tank), coils (wq_ind), the two output buffers as its load
* (wq_buf, 150 fF a side on their outputs) and its bias (wq_bias). Middle trim codes (8/8), band 3,
* vtune 0.6 V. Phase of Q against I at the tanks (ip - in against qp - qn), read in two windows of 20
* cycles after start-up, each the average of Q's crossing after each of I's 20 (as the quad bench reads
* its outputs); benches/figures.py (post) takes |lag - 90 deg| from the later one and fails a record whose
* two windows differ by more than 0.05 deg or 2% of amplitude (not settled). Not measured here: the
* detector path and the buffers' own skew (the welquad quad bench reads the error at the macro outputs).
.include spice/wq_tank.spice
.include spice/wq_ind.spice
.include spice/wq_buf.spice
.include spice/wq_bias.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
* static CMOS pins through 1 kohm (a tester's driver): band 3 (011), trims 8 (1000) for both stages
vhi phi 0 {vdd}
vlo plo 0 0
rb2 plo b2 1k
rb1 phi b1 1k
rb0 phi b0 1k
ra3 phi t13 1k
ra2 plo t12 1k
ra1 plo t11 1k
ra0 plo t10 1k
rq3 phi t23 1k
rq2 plo t22 1k
rq1 plo t21 1k
rq0 plo t20 1k
* vtune 0.6 V through 10 kohm with 20 pF at the pin, as the welquad benches drive it (benches/pins.inc)
vvt pvt 0 0.6
rvt pvt vtune 10k
cvt vtune 0 20p
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
xcore vdd 0 en ip in qp qn nb_gm nb_gmc t13 t12 t11 t10 t23 t22 t21 t20 wq_core
xtank1 vdd 0 en ip in vtune vvar vsw b2 b1 b0 wq_tank
xtank2 vdd 0 en qp qn vtune vvar vsw b2 b1 b0 wq_tank
xli ip in vdd wq_ind
xlq qp qn vdd wq_ind
* load: the two buffers, each output with the macro's 150 fF
xbi vdd 0 ip in oip oin nb_buf en wq_buf
xbq vdd 0 qp qn oqp oqn nb_buf en wq_buf
cl1 oip 0 150f
cl2 oin 0 150f
cl3 oqp 0 150f
cl4 oqn 0 150f
* a small deterministic kick (100 uA for 0.1 ns, about 10 mV on the tank) starts the oscillator;
* this bench does not measure start-up (the startup bench starts it from seeded noise)
ikick ip in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save ip in qp qn
* 10 ps step: on the schematic at tt the quad bench read the same phase at 5, 8 and 10 ps within 0.001 deg
* (its frequency 0.14% lower at 10 ps, which this bench does not use; docs/notes/sim-step-phase.md)
tran 10p 44n 21n 10p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
* windows of 20 cycles from 24 and 34 ns (from this kick the swing is settled by about 18 ns at slow and
* cold, docs/notes/corequad-reading.md); in each, Q's rising crossing after each of 20 rising crossings
* of I, averaged (one crossing pair at the 10 ps step scatters by about 0.06 deg: note corequad-reading),
* the span of the 20 periods (times relative to I's: echo prints 6 digits) and each tank's peak
* differential swing. Every count starts at the second rising crossing after the window's start: ngspice's
* meas ... when ... td= extrapolates a crossing between the first two points after td from the two after
* it (docs/notes/meas-first-crossing.md)
let w = 1
foreach tw 24n 34n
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
  echo "corequad win $&w dq $&dq span $&spn ncyc 20 tank_i_mv $&oi tank_q_mv $&oq"
  let w = w + 1
end
.endc
.end
