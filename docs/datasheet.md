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
  transistors, every sign-off corner); at most 3 deg before trim under mismatch.
- CML outputs out_ip/out_in and out_qp/out_qn into 150 fF a side.
- Constant-gm bias with start-up and a fast charge of the bias lines: 90% of the amplitude within
  150 ns of enable.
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
Not written yet: `make datasheet` writes this block from a run's records.
<!-- end of datasheet rows-welquad -->

### wq_core, the drawn core alone (DRC, LVS and its extracted netlist's row)

<!-- datasheet rows-wq_core: written by benches/datasheet.py; do not edit -->
Not written yet: `make datasheet` writes this block from a run's records.
<!-- end of datasheet rows-wq_core -->

## 3. Pins and modes

### Pins of the macro (spice/welquad.spice)

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply; the coils' centre taps sit on vdd |
| en | in | CMOS | 1: enabled; 0: every bias line, vcm, vg, vsw and vvar at vss, no current |
| vtune | in, high impedance | 0.2 to 1.0 V (0 to 1.2 V usable) | varactors' tuning voltage, from the synthesiser's loop filter |
| b2, b1, b0 | in | CMOS | band code 0..7 (the capacitor bank; code 7 lowest in frequency) |
| t1_3..t1_0 | in | CMOS | stage 1's Gm-tail trim code 0..15 (from wq_ctrl's trim1) |
| t2_3..t2_0 | in | CMOS | stage 2's Gm-tail trim code 0..15 (from wq_ctrl's trim2) |
| test_en | in | CMOS | 1: test path on (mux, preamplifier, comparator); 0: off, no current |
| inv | in | CMOS | test mux: 1 inverts Q differentially on its way to the mixer |
| clk_cmp | in | CMOS | comparator clock: decides on the rising edge, holds until the next |
| cmp | out | CMOS | comparator decision: 1 when the detector sees a positive error (inv = 0); forced 0 with test_en = 0 |
| out_ip, out_in | out | CML, CM about vdd - 0.55 V | I, differential, into 150 fF a side |
| out_qp, out_qn | out | CML | Q, differential; Q lags I by 90 deg |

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
Not written yet: `make datasheet` writes this block from a run's records.
<!-- end of datasheet power -->

## 5. Curves

Each curve names the run that made it. The curves' own runs are `make curves` (benches/curves.toml,
outside CI: its corners tt, fast and cold are copies of the locked ones; its cells those of the
sign-off, the core extracted from its layout); `make datasheet` draws them.

### Tuning

![Tuning curves of every band code at tt, fast and cold](plots/ds_tune.png)

<!-- datasheet curve-tune: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-tune -->

### Quadrature error against the trim code

![Quadrature error against stage 1's trim code at tt](plots/ds_quad_code.png)

<!-- datasheet curve-quad: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-quad -->

### Error after trim

<!-- datasheet curve-after-trim: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-after-trim -->

### The detector

![The detector's output against the phase error in each Q polarity at tt](plots/ds_detector.png)

<!-- datasheet curve-detector: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-detector -->

### Start-up

![Stage 1's amplitude against time after enable at tt and cold](plots/ds_startup.png)

<!-- datasheet curve-startup: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-startup -->

### Output swing

![Output swing at each corner over the mismatch samples](plots/ds_out_swing.png)

<!-- datasheet curve-swing: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-swing -->

### Phase noise (an estimate)

![Phase-noise estimate at each corner](plots/ds_pnoise.png)

<!-- datasheet curve-pnoise: written by benches/datasheet.py; do not edit -->
Not written yet.
<!-- end of datasheet curve-pnoise -->

## 6. Layout

![The drawn core wq_core](plots/wq_core_layout.png)

The drawn core wq_core (layout/wq_core.py; the picture by `make layout-plot` from its GDS): stage 1
left, stage 2 its mirror image; Gm and Gmc pairs in 6u fingers interleaved ABBA with a dummy at each
row end; the tails in 16u fingers, point-symmetric about the array's centre; the tank nets on
TopMetal1 to their pins and the coupling bus on TopMetal2 between vss shields. Its sign-off
(signoff/wq_core.toml) holds zero DRC errors, an LVS match and the row above on its extracted netlist.
The coils, tanks, bias, buffers and the test path are schematics, not drawn.
