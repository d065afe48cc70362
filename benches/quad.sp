* quad — quadrature error before trim: whole oscillator and buffers, stage 1 at code 8 and stage 2 at 8
* (the middle codes; --at c1=.. --at c2=.. sets others), at mid-band: the band code and vtune of 2.440 GHz
* at this corner (benches/channels.inc; --at band=.. --at vt=.. sets others); phase of Q against I at
* the macro outputs, and their swing, in two back-to-back windows of 20 cycles after the start-up (from
* 38 and 47 ns).
* Row quad_error (with fixed-seed mismatch): |lag - 90 deg| of the later window (benches/figures.py),
* which fails a record whose windows differ by more than 0.05 deg or 2% of swing (not settled, design
* review D2); a run with Q leading I reads about 180 deg and fails (design review R3). Also the
* output swing, peak differential at out_ip/out_in and out_qp/out_qn into their 150 fF loads (the
* smaller of the two). The detector's own offset is not in this figure. Beside each window the same
* reading at the tanks (quadtank: ip/in and qp/qn, before the buffers), which no row reads: the
* output's error less the tanks' is the buffers' part. With quadtank, each window prints the tanks' 2f
* common-mode ripple (quadcm: the 2f amplitude of (v(p) + v(n))/2 of each tank, mV; design review F1, F2),
* which no row reads.
.include benches/channels.inc
.param band={mid_band} c1=8 c2=8 vt={mid_vt} ten=0 inv=0 dli=0 dlq=0
* the coil's coupling (spice/wq_ind.spice's coil_k; --at coil_k=K runs the uncoupled-coil crossing)
.csparam quad_k={coil_k}
.include benches/dut.inc
ven en 0 {vdd}
vck ck 0 0
* a small deterministic kick (100 uA for 0.1 ns, about 10 mV on the tank) starts the oscillator;
* this bench does not measure start-up (the startup bench starts it from seeded noise)
ikick xdut.ip xdut.in pulse(0 100u 0.1n 50p 50p 100p 1)
.control
save out_ip out_in out_qp out_qn xdut.ip xdut.in xdut.qp xdut.qn
* 10 ps step: the later window reads within 0.004 deg of a 5 ps run (8 samples at the four corners), the
* swing within 0.3% (docs/notes/meas-first-crossing.md)
tran 10p 57n 14n 10p
let vi = v(out_ip) - v(out_in)
let vq = v(out_qp) - v(out_qn)
let ti = v(xdut.ip) - v(xdut.in)
let tq = v(xdut.qp) - v(xdut.qn)
let cmi = (v(xdut.ip) + v(xdut.in))/2
let cmq = (v(xdut.qp) + v(xdut.qn))/2
* each window: Q's rising crossing after each of 20 rising crossings of I, averaged (times relative
* to I's: echo prints 6 digits), the span of the 20 periods, and each output's peak differential swing.
* Every count starts at the second rising crossing after a window's start: ngspice's meas ... when ...
* td= extrapolates a crossing that lies between the first two points after td from the two after it
* (1.8 ps off at 10 ps, 0.06 deg on a window; docs/notes/meas-first-crossing.md)
* the window read before the settled check (two crossings from 15 ns, 35 periods apart), printed to
* show how far it lay from the settled reading; no row reads it
meas tran ti1 when vi=0 rise=2 td=15n
meas tran ti2 when vi=0 rise=37 td=15n
meas tran tq1 when vq=0 rise=1 td=$&ti1
meas tran tq2 when vq=0 rise=1 td=$&ti2
let dq1 = tq1 - ti1
let spn = ti2 - ti1
let dq2 = tq2 - ti2
echo "quadold dq1 $&dq1 span $&spn dq2 $&dq2 ncyc 35"
* each window at the outputs (record quad) and, over the tanks' own 12 crossings from the same time, at the
* tanks before the buffers (record quadtank): quad's dq less quadtank's splits the error into the tanks' part
* and the buffers' part
let w = 1
* windows of 20 cycles from 38 and 47 ns: the tanks settle by about 22 ns, but the outputs' phase follows
* the buffers' offset loop (their gate bias fed back from the outputs) with about 10 ns: at cold, sample 8
* read 92.356 deg at 26 ns, 92.427 at 34, 92.460 at 42, 92.481 at 50 and 92.485 at 54 (8-cycle averages,
* docs/notes/corequad-reading.md), so windows from 26 and 36 ns failed the settled check there. 20 cycles
* rather than 12: at 10 ps each crossing's step error repeats with the beat of period and step (+-0.07 deg
* over three crossings at fast, sample 7), which 20 average out
foreach tw 38n 47n
  let s = 0
  while s < 2
    if s = 0
      let a = vi
      let b = vq
      set rec = quad
      set li = out_i_mv
      set lq = out_q_mv
    else
      let a = ti
      let b = tq
      set rec = quadtank
      set li = tank_i_mv
      set lq = tank_q_mv
    end
    let k = 1
    let acc = 0
    while k <= 20
      let kk = k + 1
      meas tran ta when a=0 rise=$&kk td=$tw
      meas tran tb when b=0 rise=1 td=$&ta
      let acc = acc + tb - ta
      let k = k + 1
    end
    meas tran t1 when a=0 rise=2 td=$tw
    meas tran t2 when a=0 rise=22 td=$tw
    meas tran ih max a from=$&t1 to=$&t2
    meas tran il min a from=$&t1 to=$&t2
    meas tran qh max b from=$&t1 to=$&t2
    meas tran ql min b from=$&t1 to=$&t2
    let dq = acc/20
    let spn = t2 - t1
    let oi = (ih - il)/2*1000
    let oq = (qh - ql)/2*1000
    echo "$rec win $&w dq $&dq span $&spn ncyc 20 $li $&oi $lq $&oq"
    * the tanks' 2f common-mode ripple over the tanks' window (20 periods, 40 of 2f): the Fourier integral
    * of each common mode about its mean against cos and sin of 2 w t, amplitude 2 |integral| / window
    if s = 1
      let w2 = 4*pi*20/spn
      meas tran cma avg cmi from=$&t1 to=$&t2
      let xc = (cmi - cma)*cos(w2*time)
      let xs = (cmi - cma)*sin(w2*time)
      meas tran cmc integ xc from=$&t1 to=$&t2
      meas tran cms integ xs from=$&t1 to=$&t2
      let ri = 2*sqrt(cmc^2 + cms^2)/spn*1000
      meas tran cma avg cmq from=$&t1 to=$&t2
      let xc = (cmq - cma)*cos(w2*time)
      let xs = (cmq - cma)*sin(w2*time)
      meas tran cmc integ xc from=$&t1 to=$&t2
      meas tran cms integ xs from=$&t1 to=$&t2
      let rq = 2*sqrt(cmc^2 + cms^2)/spn*1000
      echo "quadcm win $&w cm2f_i_mv $&ri cm2f_q_mv $&rq"
    end
    let s = s + 1
  end
  let w = w + 1
end
.endc
.end
