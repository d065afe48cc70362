<!-- The blocks between "datasheet NAME" markers are written by benches/datasheet.py (make datasheet) from a
run's records; the rest of this page is hand-written. -->
# welquad — 2.44 GHz quadrature LO macro, IHP SG13G2

A quadrature local oscillator for a duty-cycled 2.4 GHz radio: two coupled LC stages give I and Q at
2.400 to 2.4835 GHz from one 1.2 V supply, with a trim of the coupling factors that cancels the
quadrature error of tank mismatch, and a production test mode that finds the trim code on the tester.

## 1. Description and features

welquad is two coupled LC stages on sg13_lv devices. Each stage has an NMOS cross-coupled Gm pair and
a Gmc coupling pair with separate tails, so that each stage's coupling factor is set on its own; the
tank is cap_cmim, a 3-bit capacitor bank on pins and MOS varactors on a tuning voltage, with a lumped
differential inductor (5 nH, Q = 10) outside the drawn core. A 4-bit Gm-tail trim per stage sets the
two coupling factors apart (unequal coupling), which cancels the phase error from tank mismatch (the
alpha1 - alpha2 term of the coupled-oscillator phase equations: S. Seifi and H. Miar-Naimi, "Analysis
of Oscillation Amplitude and Phase Error in Multiphase LC Oscillators", International Journal of
Engineering, 2013, section 2).

- 2.400 to 2.4835 GHz from eight band codes and vtune 0.2 to 1.0 V at every corner, 1.08 to 1.32 V,
  -40 to 85 C.
- Quadrature error at most 1 deg after the trim search (the whole circuit with its controller, on
  transistors, every sign-off corner, with a coil error injected for +3 deg); at most 3 deg before
  trim under mismatch. With the detector's gain and offset from fixed-seed mismatch samples, the model's
  search leaves more than 1 deg in some samples (row trim_model_mismatch, missed; section 2).
- CML outputs out_ip/out_in and out_qp/out_qn into 150 fF a side.
- Constant-gm bias with start-up and a fast charge of the current-bias lines (nb_gm, nb_gmc,
  nb_buf): 90% of the amplitude within 150 ns of enable. vvar, the varactors' gate bias, has no fast
  charge, so the frequency is not settled 150 ns after enable: it lies above its final value until
  vvar settles.
- Production test mode: an analog test mux that can invert Q, a passive double-balanced mixer, an RC
  filter, a preamplifier and a StrongARM comparator. A SystemVerilog controller (rtl/wq_ctrl.sv)
  finds stage 1's trim code by a binary search in each Q polarity and takes the midpoint, which
  removes the detector's offset (inverting Q flips the error signal, not the offset).
- Disabled: every bias line at vss, supply current at most 2 uA at 85 C.
- The oscillator core wq_core is drawn (gdstk with the kit's PCells): common-centroid Gm and Gmc
  pairs, the two stages mirrored; every other block is a schematic.

```
            vdd (centre taps)                        test path (test_en = 1 only)
   L1 wq_ind  |  L2 wq_ind
  +-----------+-----------+          +--------+      +--------+   +-------+   +-------+   +--------+
  |  wq_core: stage 1 (I) | ip,in -->| wq_buf |--+-->| wq_mux |-->|wq_mix |-->|wq_lpf |-->| wq_pre |--+
  |           stage 2 (Q) | qp,qn -->| wq_buf |--|-->| (inv Q)|   |       |   |  RC   |   |        |  |
  +--+----+----+----+-----+          +--------+  |   +---^----+   +-------+   +-------+   +--------+  |
     |    |    |    |                     |      +--> out_ip/in, out_qp/qn                          |
   band trim1 trim2 vtune              nb_buf                test_en, inv      +-----------+        |
     |    ^    ^                                                ^              | wq_comp   |<-------+
     |    |    |  wq_bias: en -> nb_gm, nb_gmc, nb_buf, nb_pre, |  clk_cmp ->  | StrongARM |
     |    |    |  vcm, vg, vsw, vvar (constant-gm, start-up)    |              +-----+-----+
     |    +----+----------- wq_ctrl (SystemVerilog) ------------+--------------------+ cmp
     |                     clk, rst_n, start -> done, sat, code1[3:0], code2[3:0]
```

## 2. Specification

Every row holds at 1.08 to 1.32 V and -40 to 85 C, at the sign-off corners tt (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, 85 C, slow passives), fast (ff, 1.32 V, -40 C, fast passives) and cold (ss, 1.08 V,
-40 C, slow passives); rows under mismatch run ten fixed-seed samples at each of their corners. Worst
is the worst figure over the row's corners and samples, Where the run that gave it, and Margin how
far it lies inside the limit (negative: outside), Runs the number of corner, temperature and sample
runs that the row judged. From says what the figure comes from: the model, the logic simulation, the
routed controller, the schematic, or the drawn core extracted from its layout with the other blocks
as schematics (read from each run's netlist, whose extracted cell signoff heads as such). The Status
column is signoff's own wording, which in this configuration (kind models) says "on the schematic"
for every transistor row, the extracted core's rows too. Rows that the run shows as not measured
were not built at the run's commit; signoff/pending lists what is still open, with its reasons.

### welquad

<!-- datasheet rows-welquad: written by benches/datasheet.py; do not edit -->
From the clean-clone .ci/run of commit b17deb8, 2026-12-25.

| Row | Limit | Worst | Unit | Where | Margin | Runs | From | Status |
|---|---|---|---|---|---|---|---|---|
| 2.400 GHz inside some band code's tuning range (vtune 0.2 to 1.0 V, middle trim), margin | at least 0 | 32.19 | MHz | fast | 32.19 | 4 | extracted core, other blocks schematic | met on the schematic |
| 2.4835 GHz inside some band code's tuning range (vtune 0.2 to 1.0 V, middle trim), margin | at least 0 | 31.26 | MHz | fast | 31.26 | 4 | extracted core, other blocks schematic | met on the schematic |
| Tank swing, peak differential, each stage | at least 600 | 657.33 | mV | slow | 57.33 | 1 | extracted core, other blocks schematic | met on the schematic |
| Enable to 90% of final amplitude | at most 150 | 46.853 | ns | cold | 103.1 | 4 | extracted core, other blocks schematic | met on the schematic |
| Supply-ramp and enable cases after which the bias reference is not within 10% of its final current 1 us later | at most 0 | 0 | cases | tt | 0 | 4 | schematic | met on the schematic |
| Quadrature error before trim (middle trim codes), under fixed-seed mismatch, every corner | at most 3 | 2.2386 | deg | cold sample 8 | 0.7614 | 40 | extracted core, other blocks schematic | met on the schematic |
| Worst quadrature error left by the controller's search over injected tank mismatch of -5 to +5 deg (model, detector gain and offset from block simulation) | at most 1 | 0.9864 | deg | slow | 0.0136 | 4 | model | met on the schematic |
| The same, with detector gain and offset from fixed-seed mismatch samples, at typical and cold | at most 1 | 1.6504 | deg | cold sample 1 | -0.6504 | 20 | model | missed on the schematic |
| Model against transistors, quadrature error, worst point | at most 0.5 | 0.4913 | deg | cold | 0.0087 | 4 | model | met on the schematic |
| Wrong sign decisions on +1 and -1 deg of error, midpoint of the two Q polarities (schematic) | at most 0 | 0 | decisions | tt | 0 | 4 | schematic | met on the schematic |
| The same, under fixed-seed mismatch, at typical and cold (schematic) | at most 0 | 0 | decisions | tt sample 1 | 0 | 20 | schematic | met on the schematic |
| Supply draw, enabled, every block on (test mode running) | at most 18 | 16.242 | mW | tt | 1.758 | 1 | extracted core, other blocks schematic | met on the schematic |
| Supply current, disabled, at 85 C | at most 2 | 1.2434 | uA | fast temp=85 | 0.7566 | 4 | extracted core, other blocks schematic | met on the schematic |
| Phase noise at 1 MHz offset, estimated from tank Q and device noise from .noise | at most -110 | -108.55 | dBc/Hz | slow | -1.45 | 4 | extracted core, other blocks schematic | missed on the schematic (stretch); a stretch row: gates nothing |
| Whole circuit with its controller: quadrature error after the trim search | at most 1 | 0.027575 | deg | tt | 0.9724 | 1 | extracted core, other blocks schematic | met on the schematic |
| Whole circuit with its controller: quadrature error after the trim search, every corner | at most 1 | 0.15661 | deg | slow | 0.8434 | 4 | extracted core, other blocks schematic | met on the schematic |
| Controller's self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 1 | logic simulation (Icarus) | met |
| Controller outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 1 | logic simulation (Icarus) | met |
| Controller, routed: worst setup slack over the slow and fast corners, 5% derate | at least 0 | 18.954 | ns | tt | 18.95 | 1 | routed controller (flow) | met |
| Controller, routed: worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1031 | ns | tt | 0.1031 | 1 | routed controller (flow) | met |
| Controller, routed: detailed-routing DRC and antenna violations | at most 0 | 0 | violations | tt | 0 | 1 | routed controller (flow) | met |
| Error after one mid-band production trim, at 2.400 and 2.4835 GHz, over injected errors of -5 to +5 deg (model) | at most 1 | 1.1015 | deg | slow | -0.1015 | 4 | model | missed on the schematic (stretch); a stretch row: gates nothing |
| Largest voltage across any two terminals of a core or buffer device over a cycle | at most 1.5 | 1.2674 | V | fast temp=85 | 0.2326 | 12 | extracted core, other blocks schematic | met on the schematic |
| Tune points (band code, vtune) at which Q leads I | at most 0 | 0 | points | tt | 0 | 4 | extracted core, other blocks schematic | met on the schematic |
| Start-up seeds after which Q leads I | at most 0 | 0 | seeds | tt | 0 | 4 | extracted core, other blocks schematic | met on the schematic |
| Largest step error of stage 1's Gm tail current over codes 0..15 (\|step - mean step\|), DC of the drawn core | at most 0.5 | 0.0966 | LSB | cold | 0.4034 | 4 | extracted core, other blocks schematic | met on the schematic |
| Injected-mismatch points of model_trim (-5..+5 deg) whose final pair of searches ended on a rail | at most 0 | 0 | points | tt | 0 | 4 | model | met on the schematic |
| Tanks' common-mode resonance over twice the highest oscillation frequency (AC at the operating point) | at least 1.3 | 1.8107 | x | fast | 0.5107 | 4 | extracted core, other blocks schematic | met on the schematic |
<!-- end of datasheet rows-welquad -->

### wq_core, the drawn core alone (DRC, LVS and its extracted netlist's row)

<!-- datasheet rows-wq_core: written by benches/datasheet.py; do not edit -->
From the clean-clone .ci/run of commit b17deb8, 2026-12-25.

| Row | Limit | Worst | Unit | Where | Margin | Runs | From | Status |
|---|---|---|---|---|---|---|---|---|
| Quadrature error of the drawn core at the tanks before trim (middle trim codes), every corner and under fixed-seed mismatch | at most 3 | 0.77843 | deg | cold sample 4 | 2.222 | 40 | extracted core, other blocks schematic | met |
<!-- end of datasheet rows-wq_core -->

## 3. Pins and modes

### Pins of the macro (spice/welquad.spice)

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply; the coils' centre taps sit on vdd |
| en | in | CMOS | 1: enabled; 0: every bias line, vcm, vg, vsw and vvar at vss, no current |
| vtune | in, high impedance | 0.2 to 1.0 V (the tuning curves run 0 to 1.2 V) | varactors' tuning voltage, from the synthesiser's loop filter |
| b2, b1, b0 | in | CMOS | band code 0..7 (the capacitor bank; code 7 lowest in frequency) |
| t1_3..t1_0 | in | CMOS | stage 1's Gm-tail trim code 0..15 (from wq_ctrl's trim1) |
| t2_3..t2_0 | in | CMOS | stage 2's Gm-tail trim code 0..15 (from wq_ctrl's trim2) |
| test_en | in | CMOS | 1: test path on (mux, preamplifier, comparator); 0: off, no current |
| inv | in | CMOS | test mux: 1 inverts Q differentially on its way to the mixer |
| clk_cmp | in | CMOS | comparator clock: decides on the rising edge, holds until the next |
| cmp | out | CMOS | comparator decision: 1 when the detector sees a positive error (inv = 0); forced 0 with test_en = 0 |
| out_ip, out_in | out | CML, CM about vdd - 0.55 V | I, differential, into 150 fF a side |
| out_qp, out_qn | out | CML | Q, differential; Q lags I by 90 deg |

The coils (wq_ind, inside the macro: 5 nH differential, Q = 10 at 2.44 GHz, centre tap on vdd) are
symmetric centre-tapped spirals whose halves must couple by k >= 0.35: the tanks' common mode (the
halves to the centre tap against the tank nodes' capacitance to vss) then resonates at least 1.3 times
above twice the highest oscillation frequency (row cm_resonance). The macro is signed off at k = 0.6.
The least k is from the cmres bench at fast and at ff, 1.08 V, 85 C (`signoff sim signoff/welquad.toml
cmres --corner fast --at coil_k=0.33,0.34,0.35`, and with `--at vdd=1.08 --at temp=85`, schematic,
2026-12-24): 1.285, 1.299 and 1.313 at fast, 1.3005 at k = 0.35 at ff, 1.08 V, 85 C; with uncoupled
halves (k = 0) 0.92 to 0.98 at the four corners, where the 2f ripple stressed a Gmc device past 1.5 V
(docs/crossings.md, the uncoupled coil).

The quadrature error is e = (the phase by which Q lags I) - 90 deg at the outputs (out_ip - out_in
against out_qp - out_qn). With inv = 0, cmp = 1 means that e > 0 and that stage 1's code must go up.

### The test controller (rtl/wq_ctrl.sv, outside the macro)

| Pin | Direction | Function |
|---|---|---|
| clk | in | the tester's clock, 25 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | held high for the whole test |
| cmp | in | the macro's cmp |
| trim1_pin[3:0], trim2_pin[3:0] | in | the codes passed to the macro while idle |
| trim1[3:0], trim2[3:0] | out | to t1_3..t1_0 and t2_3..t2_0 |
| inv, test_en, clk_cmp | out | to the macro's pins of the same names |
| done | out | the search has finished and its codes are applied |
| sat | out | a final search ended on a rail: code1 is not trustworthy |
| code1[3:0], code2[3:0] | out | the codes found |

### Modes

| Mode | en | test_en | What runs |
|---|---|---|---|
| Disabled | 0 | 0 | nothing: the bias holds every line at vss (supply current: row current_disabled) |
| Enabled | 1 | 0 | bias, oscillator and output buffers; the test path is off (mux gates off, preamplifier and comparator without current, cmp = 0) |
| Production test | 1 | 1 | also the test path: the controller sets inv, trim1 and clk_cmp |

The production test: while start is high, wq_ctrl runs a successive-approximation search over stage
1's code with Q straight (inv = 0), each trial applying its code, waiting SETTLE clock cycles (3) and
clocking the comparator once; then the same search with Q inverted (inv = 1, decision sense flipped);
code1 is the midpoint of the two results, rounded up. A search that ends on a rail moves stage 2's
code by 4 toward that side and both searches run once more. Then done = 1, test_en = 0, inv = 0, and
trim1 = code1, trim2 = code2 are held while start is high. Start to done takes 34 clock cycles for
8 decisions, at most 82 for 20 (1.36 to 3.28 us at 25 MHz).

## 4. Power by block

<!-- datasheet power: written by benches/datasheet.py; do not edit -->
| Block | Current (mA) | Power at 1.2 V (mW) | Share |
|---|---|---|---|
| bias (wq_bias) | 0.457 | 0.55 | 3% |
| oscillator (wq_core, both wq_tank and wq_ind) | 8.909 | 10.69 | 66% |
| output buffers (two wq_buf) | 4.053 | 4.86 | 30% |
| test path (wq_mux, wq_mix, wq_pre, wq_comp) | 0.090 | 0.11 | 1% |
| the macro, enabled, test mode running | 13.510 | 16.21 | 100% |
| the bench's own kit cells (clock buffer, output load), not the macro | 0.001 | 0.00 | |

Each block's supply current at tt, enabled, with every block on (band 7, codes 8 and 7, test_en = 1, the comparator clocked at 25 MHz): benches/curve_power.sp, `signoff sim benches/curves.toml curve_power --corner tt --samples 0 -j 1 --out build/curves/power`, commit 6716e5a, 2026-12-24. The power bench's figure (row power_enabled), which includes the bench's kit cells on the same supply: 16.24 mW, against 16.21 mW here.
<!-- end of datasheet power -->

## 5. Curves

Each curve names the run that made it. The curves' own runs are `make curves` (benches/curves.toml,
outside CI: its corners tt, fast and cold are copies of the locked ones; its cells those of the
sign-off, the core extracted from its layout); `make datasheet` draws them.

### Tuning

![Tuning curves of every band code at tt, fast and cold](plots/ds_tune.png)

<!-- datasheet curve-tune: written by benches/datasheet.py; do not edit -->
Tuning curves of every band code, middle trim codes, the extracted core: frequency at the outputs against vtune (grey: the specification's 0.2 to 1.0 V; green: 2400 to 2483.5 MHz). The points at 0.2 and 1.0 V read within 0.84 MHz of the tune row's records in the sign-off run. Over the codes and corners the frequency moves by 70 to 120 MHz from 0.2 to 0.6 V and by -13 to +7 MHz from 0.6 to 1.0 V. `signoff sim benches/curves.toml curve_tune --corner tt --at band=0,1,2,3,4,5,6,7 --samples 0 -j 1 --out build/curves/tune_tt`, commit f43265c, 2026-12-24; `signoff sim benches/curves.toml curve_tune --corner fast --at band=0,1,2,3,4,5,6,7 --samples 0 -j 1 --out build/curves/tune_fast`, commit 2aab5bb, 2026-12-24; `signoff sim benches/curves.toml curve_tune --corner cold --at band=0,1,2,3,4,5,6,7 --samples 0 -j 2 --out build/curves/tune_cold`, commit 7dfaa54, 2026-12-24. Every point settled, Q lagging I.
<!-- end of datasheet curve-tune -->

### Quadrature error against the trim code

![Quadrature error against stage 1's trim code at tt](plots/ds_quad_code.png)

<!-- datasheet curve-quad: written by benches/datasheet.py; do not edit -->
Quadrature error at the outputs against stage 1's trim code, stage 2 at 7 (the production test's pin code), at quad.sp's band code and vtune (2430 to 2456 MHz over the codes), tt, no mismatch, no injected error: 4.84 deg at code 0 to -5.00 deg at code 15, -0.656 deg a code on average, each step from -0.642 to -0.671 deg. The sign-off's benches/quad.sp: `signoff sim benches/curves.toml quad --corner tt --at c1=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at c2=7 --samples 0 -j 6 --out build/curves/quad`, commit c3b4aea, 2026-12-25. The model's series: the quad_vs_code.csv of `signoff sim signoff/welquad.toml model_trim --corner tt --samples 0 -j 1 --out build/curves/model_tt`, commit c3b4aea, 2026-12-25.
<!-- end of datasheet curve-quad -->

### Error after trim

<!-- datasheet curve-after-trim: written by benches/datasheet.py; do not edit -->
![The error left by the controller's search against injected tank mismatch (model)](plots/ds_after_trim.png)

Error left by the controller's search against injected tank mismatch, at tt (the model, rows trim_model and trim_model_mismatch), from the model's build/ci_05e/signoff/welquad/spec/model_trim/tt/after_trim.csv.
<!-- end of datasheet curve-after-trim -->

### The detector

![The detector's output against the phase error in each Q polarity at tt](plots/ds_detector.png)

<!-- datasheet curve-detector: written by benches/datasheet.py; do not edit -->
The detector's output against the phase error in each Q polarity, tt, no mismatch: the filter's output and the comparator's input (the comparator at rest), mean of the last 10 ns of each 1 deg step. Mean slope over -4 to +4 deg at the filter 3.74 mV/deg (inv = 0) and -3.74 mV/deg (inv = 1), at the comparator's input 30.6 and -30.6 mV/deg; at e = 0 the filter reads -0.018 and 0.032 mV; every step settled to 0.1 deg. benches/curve_det.sp (detsign.sp's drive): `signoff sim benches/curves.toml curve_det --corner tt --samples 0 -j 1 --out build/curves/det`, commit 6716e5a, 2026-12-24.
<!-- end of datasheet curve-detector -->

### Start-up

![Stage 1's amplitude against time after enable at tt and cold](plots/ds_startup.png)

<!-- datasheet curve-startup: written by benches/datasheet.py; do not edit -->
Start-up: stage 1's amplitude (largest differential tank voltage in each 1 ns) after enable, from the startup bench's first noise record, band 3, vtune 0.6 V; t90 29.3 ns at tt (the startup bench's record in the sign-off run: 29.0 ns), 46.5 ns at cold (the startup bench's record in the sign-off run: 46.5 ns) (row startup: at most 150 ns). benches/curve_startup.sp: `signoff sim benches/curves.toml curve_startup --corner tt,cold --samples 0 -j 2 --out build/curves/startup`, commit 2085770, 2026-12-24.
<!-- end of datasheet curve-startup -->

### Output swing

![Output swing at each corner over the mismatch samples](plots/ds_out_swing.png)

<!-- datasheet curve-swing: written by benches/datasheet.py; do not edit -->
Output swing (the smaller of out_ip/out_in and out_qp/out_qn, peak differential into 150 fF a side) at each corner, each point one mismatch sample of the quad row (40 records): least 479 mV at tt, 502 mV at slow, 435 mV at fast, 341 mV at cold. From the quad records of the clean-clone .ci/run of commit 05ec77d, 2026-12-24.
<!-- end of datasheet curve-swing -->

### Phase noise (an estimate)

![Phase-noise estimate at each corner](plots/ds_pnoise.png)

<!-- datasheet curve-pnoise: written by benches/datasheet.py; do not edit -->
Phase noise, an ESTIMATE: not a periodic noise analysis (ngspice has none). The pnoise bench's figure at 1 MHz (tank current noise from .noise, tank Q and amplitude in Leeson's form) drawn as a 1/f^2 line through it; flicker noise's upconversion is not in it. From the pnoise records of the clean-clone .ci/run of commit 05ec77d, 2026-12-24.
<!-- end of datasheet curve-pnoise -->

## 6. Layout

![The drawn core wq_core](plots/wq_core_layout.png)

The drawn core wq_core (layout/wq_core.py; the picture by `make layout-plot` from its GDS): stage 1
left, stage 2 its mirror image; Gm and Gmc pairs in 6u fingers interleaved ABBA with a dummy at each
row end; the tails in 16u fingers, point-symmetric about the array's centre; the tank nets on
TopMetal1 to their pins and the coupling bus on TopMetal2 between vss shields. Its sign-off
(signoff/wq_core.toml) holds zero DRC errors, an LVS match and the row above on its extracted netlist.
The coils, tanks, bias, buffers and the test path are schematics, not drawn.
