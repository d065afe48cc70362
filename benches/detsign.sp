* detsign - detector sign: buffers, test mux, mixer, filter, preamp and comparator, driven like the tanks
* Rows detector_sign and detector_sign_mismatch (figure wrong). In each Q polarity (inv = 0, then inv = 1)
* the source phase error e is bisected from +-4 deg to 0.125 deg (6 decisions), all in one continuing
* transient on the tester's 25 MHz clock: each step is a phase change 5 ns after a rising edge and the
* comparator's decision at the next rising edge, 35 ns later (the first probe, at e = 0, lasts 60 ns and
* the second, the gain's, 2 clocks; the filter and preamp settle in about 30 ns; the controller waits 3
* clocks for the oscillator's sake, so these decisions see less settling than the product's, the harder
* case). A last 30 ns at e = 0 and inv = 0 reads the state figures. 570 ns in all (it was 1101 ns with 2
* clocks a decision and a first probe of 220 ns: note "detsign took 500 s a run"). residue = mean of the
* two flip phases (source phase); the error itself is defined at the macro outputs, so the buffers' own
* skew (out_skew_deg, measured at e = 0) is added: residue_out.
* wrong = the decisions at e = +1 and -1 deg (at the outputs) with sign(e - residue_out) != sign(e), and 2
* if a search ends on a rail. Also printed: gain at the filter and at the comparator input (from the first
* two settled probes), offset, LO at the mixer, buffer swing, mixer overdrive, detector current; m_* are
* the measures behind them. Not measured: the oscillator core (the sources set the phase), noise (devices
* are silent in transient).

.param vdd=1.2
* tank swing at the buffer inputs, peak differential (open circuit, behind 300 ohm a side), and frequency
.param amp=0.9 flo=2.44e9
.csparam flo={flo}
* decisions per search: 6 halve 8 deg to 0.125 deg (tests/test_detsign.py runs fewer, for time). A flip
* beyond +-3.875 deg (about 8.5 mV at the filter at cold, where the gain is 2.2 mV/deg) ends on a rail and counts as 2 wrong.
.param nsearch=6
.csparam nsearch={nsearch}

* supplies: the detector path (mux, mixer, preamp, comparator) on its own source for its current
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}

* bias generator, settled in the operating point (en high)
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias

* logic pins through kit cells: en high from the operating point (the macro is enabled long before its
* production test; the bias's start-up is the biasup bench's row), test_en high, inv set by the search,
* clk 25 MHz (0.5 ns edges at the cell input, rising at 15 ns + n x 40 ns)
ven ens 0 {vdd}
xben en ens vdd 0 sg13g2_buf_1
vte tes 0 {vdd}
xbte test_en tes vdd 0 sg13g2_buf_1
vinv invs 0 0
xbinv inv invs vdd 0 sg13g2_buf_1
vclk clks 0 pulse(0 {vdd} 15n 0.5n 0.5n 19.5n 40n)
xbclk clk clks vdd 0 sg13g2_buf_1

* tank-like drive: each side a sine around vdd behind 300 ohm; Q lags I by 90 deg + e, e (deg) = v(phi)
vphi phi 0 0
bip sip 0 v = {vdd} + {amp/2}*sin(2*pi*{flo}*time)
bin sin 0 v = {vdd} - {amp/2}*sin(2*pi*{flo}*time)
* Q starts at its own zero crossing (a quarter period after I's): started at its crest, the operating point
* put 0.9 V of DC across Q's buffer inputs, and its decay moved the filter's difference by 4.4 mV at the
* start and still 0.13 mV (0.05 deg) 45 ns later at cold; started at zero, 1.4 mV and within 0.02 mV from 35 ns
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

* detector path (the preamp is enabled by test_en, as in the macro)
xmux vdet 0 test_en inv out_ip out_in out_qp out_qn li_p li_n lq_p lq_n wq_mux
xmix vdet 0 vcm vg li_p li_n lq_p lq_n dp dn wq_mix
xlpf 0 dp dn fp fn wq_lpf
xpre vdet 0 test_en fp fn pp pn nb_pre wq_pre
xw5 pp 0 cparasitic c=5f
xw6 pn 0 cparasitic c=5f
xcmp vdet 0 clk pp pn cmpp cmpn test_en wq_comp
* the logic's input: a kit cell on the comparator output
xlp cmp cmpp vdd 0 sg13g2_buf_1

.control
save v(cmp) v(vdd) v(fp) v(fn) v(pp) v(pn) v(li_p) v(li_n) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdet)
save v(xmix.ga_p) v(lq_p) @n.xmix.xma1.nsg13_lv_nmos[vth] v(vcm) v(vg)
* schedule on the tester's clock (rising edges at 15 ns + n x 40 ns): a probe ends 5 ns after a rising edge,
* when its decision (taken at that edge) is read and the next phase applied. Probe 0 (e = 0) lasts 60 ns:
* the filter's difference is within 0.02 mV of its level at e = 0 from 35 ns at cold, where it is read (the
* gain's first point) until the decision at 55 ns. Probe 1 (the gain's second point) lasts 2 clocks, so
* that the gain reads the settled filter from 35 to 75 ns after the phase step, as before; every later
* probe lasts 1 clock: the phase is applied 5 ns after an edge and the comparator decides at the next, 35 ns
* later. The filter and preamp settle in about 30 ns (a 2 deg step at cold: 97% of the final difference
* after 35 ns); the controller waits 3 clocks, so these decisions see less settling than the product's and
* are the harder case.
* Started from the operating point, the LO's rectification through the mux's pass gates and the mixer's
* switches takes the filter's CM 65 mV below vcm and pulls vcm down with it (at cold 215.4 mV in the
* operating point, 205 mV at 10 ns); vcm comes back over hundreds of ns (211.7 mV at 55 to 95 ns, 213.8
* at 175 to 215, 215.3 at 550), and the mixer's overdrive, read at the LO peak, falls as the channels' CM
* rises with it (at e = 0: 43.5 and 41.4 mV at 60 and 90 ns, 38.8 at 195 ns, 36.4 at 570 ns). The
* differential decisions do not wait for it; the state figures (LO,
* buffer swing, overdrive, detector current, vcm, vg) are read at the end instead, in a last 30 ns at e = 0
* and inv = 0 (from 10 ns after inv returns to 0), where the CM has come back furthest.
let nprobe = 2*nsearch
let tfirst = 60n
let tgain = 80n
let tstep = 40n
let tstate = 30n
let k = 1
while k <= nprobe
  let tk = tfirst
  if k > 1
    let tk = tfirst + tgain + (k - 2)*tstep
  end
  stop when time = $&tk
  let k = k + 1
end
let tlast = tfirst + tgain + (nprobe - 2)*tstep
let tend = tlast + tstate
let ev = vector(nprobe)
let dec = vector(nprobe)
* the first nsearch probes: inv = 0, where cmp = 1 means e lies above the flip phase; then inv = 1
let lo = -4
let hi = 4
let e = 0
alter vphi dc = 0
tran 20p $&tend
let vddv = v(vdd)[0]
let k = 0
while k < nprobe
  let n = length(v(cmp)) - 1
  let d = 0
  if v(cmp)[n] > vddv/2
    let d = 1
  end
  let dec[k] = d
  let ev[k] = e
  if k < nsearch
    if d = 1
      let hi = e
    else
      let lo = e
    end
  else
    if d = 1
      let lo = e
    else
      let hi = e
    end
  end
  if k = nsearch - 1
    let flip0 = (lo + hi)/2
    let lo = -4
    let hi = 4
    alter vinv dc = $&vddv
  end
  let k = k + 1
  if k < nprobe
    let e = (lo + hi)/2
    alter vphi dc = $&e
    resume
  end
end
let flip1 = (lo + hi)/2
* the state segment: e = 0 and inv = 0 as in probe 0, to the end of the run
alter vphi dc = 0
alter vinv dc = 0
resume
* a search that ends in its last interval next to a rail found no flip
let sat = 0
let elast = 4 - 8/2^nsearch
if abs(flip0) > elast
  let sat = 1
end
if abs(flip1) > elast
  let sat = 1
end
let residue = (flip0 + flip1)/2
let offset = (flip1 - flip0)/2
* gain from the first two probes (inv = 0, e = 0 and e = +-2): means before each decision, from 35 ns at e = 0
* and over the clock period before probe 1's decision, at the filter output and at the comparator input
let vf = v(fp) - v(fn)
let vp = v(pp) - v(pn)
let t2 = tfirst + tgain
let t1a = tfirst - 25n
let t1b = tfirst - 5n
let t2a = t2 - 45n
let t2b = t2 - 5n
meas tran m_f0 avg vf from=$&t1a to=$&t1b
meas tran m_f1 avg vf from=$&t2a to=$&t2b
meas tran m_p0 avg vp from=$&t1a to=$&t1b
meas tran m_p1 avg vp from=$&t2a to=$&t2b
let gain = (m_f1 - m_f0)/(ev[1] - ev[0])*1000
let gainc = (m_p1 - m_p0)/(ev[1] - ev[0])*1000
* LO at the mixer, buffer swing, switch overdrive at the LO peak (VGS - VTH of one switch, PSP's VTH), in the
* state segment (e = 0, inv = 0) from 10 ns after its start
let vli = v(li_p) - v(li_n)
let vbo = v(out_ip) - v(out_in)
let tsa = tlast + 10n
let tsb = tend
meas tran m_lo max vli from=$&tsa to=$&tsb
meas tran m_bo max vbo from=$&tsa to=$&tsb
meas tran m_tpk max_at v(xmix.ga_p) from=$&tsa to=$&tsb
let vod = v(xmix.ga_p) - v(lq_p) - @n.xmix.xma1.nsg13_lv_nmos[vth]
meas tran m_od find vod at=m_tpk
meas tran m_idet avg i(vdet) from=$&tsa to=$&tsb
meas tran m_vcm avg v(vcm) from=$&tsa to=$&tsb
meas tran m_vg avg v(vg) from=$&tsa to=$&tsb
* the error is defined at the macro outputs: their own skew (buffers' mismatch) in probe 0 (e = 0), from
* the phase of each differential output's fundamental over 97 LO periods (15 to 55 ns) of a uniform resampling
let vi = v(out_ip) - v(out_in)
let vq = v(out_qp) - v(out_qn)
set tplot = $curplot
let tw = tfirst - 45n
set tw0 = "$&tw"
linearize vi vq
let w = 2*pi*flo
let sel = (time ge $tw0)*(time lt ($tw0 + 97/flo))
let ci = mean(vi*cos(w*time)*sel)
let si = mean(vi*sin(w*time)*sel)
let cq = mean(vq*cos(w*time)*sel)
let sq = mean(vq*sin(w*time)*sel)
let lag = (ph(ci - j(si)) - ph(cq - j(sq)))*180/pi
if lag < 0
  let lag = lag + 360
end
let skew = lag - 90
set skewv = "$&skew"
setplot $tplot
let skew = $skewv
* residue at the macro outputs, and the wrong decisions at e = +-1 deg there
let residue_out = residue + skew
let wrong = 0
if residue_out >= 1
  let wrong = wrong + 1
end
if residue_out <= -1
  let wrong = wrong + 1
end
if sat > 0
  let wrong = 2
end
let lo_mv = m_lo*1000
let buf_mv = m_bo*1000
let od_mv = m_od*1000
let idet = -m_idet*1e6
echo "decisions: $&dec"
echo "probes_deg: $&ev"
echo "wrong = $&wrong"
echo "flip0_deg = $&flip0"
echo "flip1_deg = $&flip1"
echo "residue_deg = $&residue"
echo "offset_deg = $&offset"
echo "out_skew_deg = $&skew"
echo "residue_out_deg = $&residue_out"
echo "saturated = $&sat"
echo "gain_mv_deg = $&gain"
echo "gain_cmp_mv_deg = $&gainc"
echo "lo_mv = $&lo_mv"
echo "buf_mv = $&buf_mv"
echo "overdrive_mv = $&od_mv"
echo "i_det_ua = $&idet"
echo "vcm_v = $&m_vcm"
echo "vg_v = $&m_vg"
.endc
.end
