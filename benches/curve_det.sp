* curve_det - the detector's output against the phase error, in each Q polarity: buffers, test mux, mixer,
* filter and preamplifier, driven like the tanks as detsign.sp drives them. A datasheet curve (make curves,
* benches/curves.toml), no row. One continuing transient steps the source's phase error e from -4 to +4 deg
* in 1 deg steps with inv = 0, then again with inv = 1; each step lasts 50 ns (the first of each polarity
* 80 ns: the bias's and the filter's start from the operating point, then the mux's change), and is read
* as the mean of the filter's output (fp - fn) and of the comparator's input (pp - pn) in its last two
* 10 ns windows; benches/curve_records.py marks a step whose two windows differ by more than 0.1 deg's
* worth of the curve's slope as not settled. The comparator's clock is held low (no decisions, no
* kickback), so the comparator input is the preamplifier's output as the comparator loads it at rest.
* e is the source's phase (Q lags I by 90 deg + e at the buffer inputs); the buffers' own skew is not
* added (detsign.sp reads it). Not measured: the oscillator (the sources set the phase), noise.

.param vdd=1.2
* tank swing at the buffer inputs, peak differential (open circuit, behind 300 ohm a side), and frequency:
* detsign.sp's
.param amp=0.9 flo=2.44e9

* supplies: the detector path on its own source, as in detsign.sp
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}

* bias generator, settled in the operating point (en high)
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias

* logic pins through kit cells: en and test_en high, inv low until 480 ns and high after, the comparator's
* clock held low
ven ens 0 {vdd}
xben en ens vdd 0 sg13g2_buf_1
vte tes 0 {vdd}
xbte test_en tes vdd 0 sg13g2_buf_1
vinv invs 0 pulse(0 {vdd} 480n 0.5n 0.5n 1u 2u)
xbinv inv invs vdd 0 sg13g2_buf_1
vclk clks 0 0
xbclk clk clks vdd 0 sg13g2_buf_1

* the source's phase error (deg): -4 to +4 in 1 deg steps with inv = 0 (0 to 480 ns), the same with inv = 1
* (480 to 960 ns); 0.1 ns between steps
vphi phi 0 pwl(0 -4 80n -4 80.1n -3 130n -3 130.1n -2 180n -2 180.1n -1 230n -1 230.1n 0 280n 0 280.1n 1
+ 330n 1 330.1n 2 380n 2 380.1n 3 430n 3 430.1n 4 480n 4 480.1n -4 560n -4 560.1n -3 610n -3 610.1n -2
+ 660n -2 660.1n -1 710n -1 710.1n 0 760n 0 760.1n 1 810n 1 810.1n 2 860n 2 860.1n 3 910n 3 910.1n 4)
* tank-like drive, as in detsign.sp: each side a sine around vdd behind 300 ohm; Q lags I by 90 deg + e,
* and starts at its own zero crossing
bip sip 0 v = {vdd} + {amp/2}*sin(2*pi*{flo}*time)
bin sin 0 v = {vdd} - {amp/2}*sin(2*pi*{flo}*time)
bqp sqp 0 v = {vdd} + {amp/2}*sin(2*pi*{flo}*time - pi/2 - v(phi)*pi/180)*(time >= 0.25/{flo})
bqn sqn 0 v = {vdd} - {amp/2}*sin(2*pi*{flo}*time - pi/2 - v(phi)*pi/180)*(time >= 0.25/{flo})
rip sip tip 300
rin sin tin 300
rqp sqp tqp 300
rqn sqn tqn 300

* output buffers; each output carries 150 fF as a macro output and 10 fF of wire to the mux
xbi vdd 0 tip tin out_ip out_in nb_buf vdd wq_buf
xbq vdd 0 tqp tqn out_qp out_qn nb_buf vdd wq_buf
cip out_ip 0 150f
cin out_in 0 150f
cqp out_qp 0 150f
cqn out_qn 0 150f
xw1 out_ip 0 cparasitic c=10f
xw2 out_in 0 cparasitic c=10f
xw3 out_qp 0 cparasitic c=10f
xw4 out_qn 0 cparasitic c=10f

* detector path (the preamp enabled by test_en, as in the macro)
xmux vdet 0 test_en inv out_ip out_in out_qp out_qn li_p li_n lq_p lq_n wq_mux
xmix vdet 0 vcm vg li_p li_n lq_p lq_n dp dn wq_mix
xlpf 0 dp dn fp fn wq_lpf
xpre vdet 0 test_en fp fn pp pn nb_pre wq_pre
xw5 pp 0 cparasitic c=5f
xw6 pn 0 cparasitic c=5f
xcmp vdet 0 clk pp pn cmpp cmpn test_en wq_comp
xlp cmp cmpp vdd 0 sg13g2_buf_1

.control
save v(fp) v(fn) v(pp) v(pn) v(phi)
* detsign.sp's 20 ps step
tran 20p 960n
let vf = v(fp) - v(fn)
let vp = v(pp) - v(pn)
* step k (0..17) ends at 80 + 50 k ns (inv = 0) or 560 + 50 (k - 9) ns (inv = 1)
let k = 0
while k < 18
  let inv = 0
  let tend = 80n + k*50n
  if k >= 9
    let inv = 1
    let tend = 560n + (k - 9)*50n
  end
  let e = -4 + k - 9*inv
  let ta = tend - 20n
  let tb = tend - 10n
  meas tran f1 avg vf from=$&ta to=$&tb
  meas tran f2 avg vf from=$&tb to=$&tend
  meas tran p1 avg vp from=$&ta to=$&tb
  meas tran p2 avg vp from=$&tb to=$&tend
  meas tran ph avg v(phi) from=$&tb to=$&tend
  let f1m = f1*1000
  let f2m = f2*1000
  let p1m = p1*1000
  let p2m = p2*1000
  echo "curvedet inv $&inv e_deg $&e phi_deg $&ph filt1_mv $&f1m filt_mv $&f2m pre1_mv $&p1m pre_mv $&p2m"
  if k = 0
    let fa = f2m
  end
  if k = 8
    let fb = f2m
  end
  let k = k + 1
end
* the filter's mean slope over -4 to +4 deg with inv = 0, for the run's printout
let slope = (fb - fa)/8
echo "slope_mv_deg = $&slope"
.endc
.end
