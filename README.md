# welquad — 2.44 GHz quadrature LO macro (IHP SG13G2)

welquad is a quadrature local-oscillator macro for a duty-cycled 2.4 GHz radio on IHP SG13G2:
two coupled LC stages (I and Q) whose coupling factors are trimmed apart by a 4-bit Gm-tail trim
per stage (unequal coupling), so that the quadrature error from tank mismatch is cancelled. A
production test mode (an analog mux that can invert Q, a passive mixer, an RC filter, a
preamplifier and a StrongARM comparator) lets a SystemVerilog controller find the trim code by a
binary search in each Q polarity and take the midpoint, which removes the detector's offset.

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

## Results

Two configurations sign the macro off, and CI runs both, whole:
- `signoff/welquad.toml` (kind models) holds every row of the specification and the project's own.
  The oscillator core `wq_core` is a [[cell]] with a layout, so signoff simulates its netlist
  extracted from the drawing wherever a bench holds it; every other block (tanks, coils, bias,
  buffers, detector path, comparator) is simulated from its schematic. By bench:
  - the extracted core with schematic blocks: tune_2400, tune_2483, swing, startup, quad_error,
    stress, tune_sequence, startup_sequence, cm_resonance, power_enabled, current_disabled,
    phase_noise (stretch), function_typical and function_corners (the whole circuit with its
    controller);
  - schematic blocks alone, no core in the bench: bias_startup (biasup: wq_bias) and detector_sign,
    detector_sign_mismatch (detsign: the buffers, detector path and comparator, driven like the tanks);
  - the model: trim_model, trim_model_mismatch, model_agreement, trim_band (stretch) and trim_rails
    come from command benches (model_trim, model_agree) that simulate the blocks, the extracted core
    among them, at each corner and then solve the model; trim_dnl is the DC simulation of the
    extracted core's tails over the codes (trimdc);
  - logic and flow, no transistors: logic_bench and logic_reset (Icarus), flow_setup, flow_hold and
    flow_violations (the kit's OpenROAD flow).

  signoff's Status says "on the schematic" for a row whose bench holds any block simulated from its
  schematic: every transistor-level row here, those on the extracted core too. The Netlist column,
  which benches/readme_table.py adds from the run's record, says what each row simulated.
- `signoff/wq_core.toml` (kind analog) holds the drawn core alone: zero DRC errors, an LVS match,
  and the row core_quad_error on the extracted core. wq_core is its only cell: the corequad deck
  includes the schematic blocks around the core (its tanks, coils, buffers and bias) itself, and
  signoff notes their devices as in no layout.

The production test runs at mid-band, 2.440 GHz, on each corner's own band code and vtune
(benches/channels.inc). Rows that are not met, and parts not built yet, are listed with their
reasons in `signoff/pending`. The datasheet (docs/datasheet.md) gives every row with its margin, the
pins and modes, power by block and the main curves.

The tables below are from the clean-clone CI run of commit b17deb8 (2026-12-25): signoff's verdict
for welquad was SIGNOFF OPEN, every row met except trim_model_mismatch, which stands in
`signoff/pending` with its samples; wq_core SIGNOFF PASS. The Netlist column says what each row
simulated.

### welquad

<!-- results welquad: written by benches/readme_table.py from spec/table.md; do not edit -->
From the clean-clone .ci/run of commit b17deb8 with an empty HOME, 2026-12-25 (make test 4334 s, exit 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| 2.400 GHz inside some band code's tuning range (vtune 0.2 to 1.0 V, middle trim), margin | at least 0 | 32.19 | MHz | fast | 32.19 | 45.17 | met on the schematic | wq_core extracted, other blocks schematic |
| 2.4835 GHz inside some band code's tuning range (vtune 0.2 to 1.0 V, middle trim), margin | at least 0 | 31.26 | MHz | fast | 31.26 | 59.35 | met on the schematic | wq_core extracted, other blocks schematic |
| Tank swing, peak differential, each stage | at least 600 | 657.33 | mV | slow | 657.33 | 657.33 | met on the schematic | wq_core extracted, other blocks schematic |
| Enable to 90% of final amplitude | at most 150 | 46.853 | ns | cold | 24.855 | 46.853 | met on the schematic | wq_core extracted, other blocks schematic |
| Supply-ramp and enable cases after which the bias reference is not within 10% of its final current 1 us later | at most 0 | 0 | cases | tt | 0 | 0 | met on the schematic | schematic blocks |
| Quadrature error before trim (middle trim codes), under fixed-seed mismatch, every corner | at most 3 | 2.2386 | deg | cold sample 8 | 0.022886 | 2.2386 | met on the schematic | wq_core extracted, other blocks schematic |
| Worst quadrature error left by the controller's search over injected tank mismatch of -5 to +5 deg (model, detector gain and offset from block simulation) | at most 1 | 0.9864 | deg | slow | 0.7788 | 0.9864 | met on the schematic | model_trim: wq_core extracted, other blocks schematic |
| The same, with detector gain and offset from fixed-seed mismatch samples, at typical and cold | at most 1 | 1.6504 | deg | cold sample 1 | 0.4715 | 1.6504 | missed on the schematic | model_trim: wq_core extracted, other blocks schematic |
| Model against transistors, quadrature error, worst point | at most 0.5 | 0.4913 | deg | cold | 0.1493 | 0.4913 | met on the schematic | model_agree: wq_core extracted, other blocks schematic |
| Wrong sign decisions on +1 and -1 deg of error, midpoint of the two Q polarities (schematic) | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic | schematic blocks |
| The same, under fixed-seed mismatch, at typical and cold (schematic) | at most 0 | 0 | decisions | tt sample 1 | 0 | 0 | met on the schematic | schematic blocks |
| Supply draw, enabled, every block on (test mode running) | at most 18 | 16.242 | mW | tt | 16.242 | 16.242 | met on the schematic | wq_core extracted, other blocks schematic |
| Supply current, disabled, at 85 C | at most 2 | 1.2434 | uA | fast temp=85 | 0.036431 | 1.2434 | met on the schematic | wq_core extracted, other blocks schematic |
| Phase noise at 1 MHz offset, estimated from tank Q and device noise from .noise | at most -110 | -108.55 | dBc/Hz | slow | -110.48 | -108.55 | missed on the schematic (stretch) | wq_core extracted, other blocks schematic |
| Whole circuit with its controller: quadrature error after the trim search | at most 1 | 0.027575 | deg | tt | 0.027575 | 0.027575 | met on the schematic | wq_core extracted, other blocks schematic |
| Whole circuit with its controller: quadrature error after the trim search, every corner | at most 1 | 0.15661 | deg | slow | 0.027575 | 0.15661 | met on the schematic | wq_core extracted, other blocks schematic |
| Controller's self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met | logic, Icarus |
| Controller outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | logic, Icarus |
| Controller, routed: worst setup slack over the slow and fast corners, 5% derate | at least 0 | 18.954 | ns | tt | 18.954 | 18.954 | met | flow, OpenROAD |
| Controller, routed: worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1031 | ns | tt | 0.1031 | 0.1031 | met | flow, OpenROAD |
| Controller, routed: detailed-routing DRC and antenna violations | at most 0 | 0 | violations | tt | 0 | 0 | met | flow, OpenROAD |
| Error after one mid-band production trim, at 2.400 and 2.4835 GHz, over injected errors of -5 to +5 deg (model) | at most 1 | 1.1015 | deg | slow | 0.7823 | 1.1015 | missed on the schematic (stretch) | model_agree: wq_core extracted, other blocks schematic |
| Largest voltage across any two terminals of a core or buffer device over a cycle | at most 1.5 | 1.2674 | V | fast temp=85 | 1.0143 | 1.2674 | met on the schematic | wq_core extracted, other blocks schematic |
| Tune points (band code, vtune) at which Q leads I | at most 0 | 0 | points | tt | 0 | 0 | met on the schematic | wq_core extracted, other blocks schematic |
| Start-up seeds after which Q leads I | at most 0 | 0 | seeds | tt | 0 | 0 | met on the schematic | wq_core extracted, other blocks schematic |
| Largest step error of stage 1's Gm tail current over codes 0..15 (\|step - mean step\|), DC of the drawn core | at most 0.5 | 0.0966 | LSB | cold | 0.0404 | 0.0966 | met on the schematic | trimdc: wq_core extracted, other blocks schematic |
| Injected-mismatch points of model_trim (-5..+5 deg) whose final pair of searches ended on a rail | at most 0 | 0 | points | tt | 0 | 0 | met on the schematic | model_trim: wq_core extracted, other blocks schematic |
| Tanks' common-mode resonance over twice the highest oscillation frequency (AC at the operating point) | at least 1.3 | 1.8107 | x | fast | 1.8107 | 1.9286 | met on the schematic | wq_core extracted, other blocks schematic |
<!-- end of results welquad -->

### wq_core (the drawn core alone)

<!-- results wq_core: written by benches/readme_table.py from spec/table.md; do not edit -->
From the clean-clone .ci/run of commit b17deb8 with an empty HOME, 2026-12-25 (make test 4334 s, exit 0).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Quadrature error of the drawn core at the tanks before trim (middle trim codes), every corner and under fixed-seed mismatch | at most 3 | 0.77843 | deg | cold sample 4 | 0.076858 | 0.77843 | met | wq_core extracted |
<!-- end of results wq_core -->

![The drawn core wq_core: stage 1 left, stage 2 its mirror image, the tank pins and the shielded coupling bus on top metal](docs/plots/wq_core_layout.png)

The drawn core (layout/wq_core.py, `make layout`; picture by `make layout-plot`): Gm and Gmc pairs
in 6u fingers, interleaved ABBA with their partner, a one-finger dummy at each row end; the tails in
16u fingers (the width of wq_bias's nb_gm and nb_gmc diode finger), each slice point-symmetric about
the array's centre; the footer in 20u fingers; 196 devices extracted (docs/notes/extracted-device-count.md);
stage 2 the mirror image of stage 1 with its Gmc gates crossed, the tank nets on TopMetal1 to their
pins and the coupling bus on TopMetal2 between vss shields. `make caps` prints the extracted
capacitance of the four tank nets and the quadrature error their difference implies.

![The top bench at tt: stage 1's trim code, inv and done over the search, and the I and Q outputs before and after it](docs/plots/top_tt.png)

The top bench at tt (benches/plot_top.py, from the run of the first circuit at commit c87ba0f; the
bench has since moved to a 120 MHz bench clock, a larger kick and two settled windows before and after the search, see docs/notes/top-run-time.md).

## Commands

    make demo       # the whole circuit at tt with its controller (about 5 CPU-minutes); writes docs/plots/top_tt.png
    make test       # the controller's Icarus benches, the Python tests, the core's tank-net capacitances,
                    # then `signoff run` on signoff/welquad.toml and signoff/wq_core.toml, whole
                    # and side by side (wq_core's printout after welquad's)
    make layout     # build/layout/wq_core.gds from layout/wq_core.py (kit PCells through KLayout, gdstk)
    make caps       # extracted capacitance of ip, in, qp, qn and the error it implies
    make crossings  # each block's bench at the crossings of the specification's ranges (outside CI;
                    # benches/crossings.toml, results in docs/crossings.md)
    make channels   # band code and vtune of 2.400, 2.440 and 2.4835 GHz at each corner on transistors
                    # (outside CI; writes benches/channels.csv and channels.inc: the production test's mid-band)
    make inject     # the model's coil error for +3 deg at each corner (outside CI; writes benches/inject.inc)
    make model-sweep  # the model's error after trim over -5..+5 deg and 100 offset draws (docs/model-sweep.md)
    make flow       # the controller through the kit's OpenROAD flow (flow/; also the bench `flow` in CI)
    make curves     # the datasheet's curve runs (outside CI, about 2.5 CPU-hours; benches/curves.toml)
    make datasheet  # docs/datasheet.md's tables and docs/plots/ds_*.png from a run's records

`make sim BENCH=tune CORNER=slow` runs one bench at one corner while designing. CI (`.ci/run`)
installs the Python packages in a venv and runs `make test`, then prints each bench's run times
and `signoff/pending`.

The sign-off is `signoff`, a tool that this project needs and does not contain (installed on the
machine, `signoff help`). It runs the benches at the specification's corners and holds every
figure to the locked limits (`signoff/welquad.limits.toml`, `signoff/wq_core.limits.toml`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. Items not met or not built yet stand in `signoff/pending`, which
CI prints.

## Layout of the project

| folder | holds |
|---|---|
| `spice/` | one block a file (wq_core with wq_stage, drawn; wq_tank, wq_ind, wq_bias, wq_buf, wq_mux, wq_mix, wq_lpf, wq_pre, wq_comp) and the top `welquad.spice` |
| `layout/` | `wq_core.py` (the drawn core), `caps.py` (tank-net capacitances), `plot.py` (the layout picture) |
| `benches/` | plain ngspice decks, `figures.py` (the benches' figures from their records), the controller's co-simulation boundary, `stress_gen.py` (writes the stress deck), `corequad.sp` (the drawn core's row), `pins.inc` (supply and band pins), `crossings.toml` (the crossings), `readme_table.py` (the results tables above), `run_times.py` (each bench's time in the CI log), `plot_top.py` |
| `rtl/` | `wq_ctrl.sv`, the production-test controller |
| `model/` | the model of the coupled stages (Seifi and Miar-Naimi, section 2): the exact solve in both modes with their growth rates (`core.py`; `phasor.py` the closed forms' check), its block simulations of the project's own cells through signoff's header and netlist (`spice.py`, `trim.py`, `tank.py`, `pairs.py`, `detector.py`, `blocks.py`), the controller's search (`search.py`), the production test (`production.py`), the injected-mismatch conversion (`inject.py`), the sweep (`sweep.py`), the logic bench's vectors (`vectors.py`) |
| `flow/` | the controller's OpenROAD flow: config, SDC, scripts |
| `tests/` | pytest and Icarus tests; `tests/faults` (planted faults), `tests/cases` (own inputs) |
| `signoff/` | `welquad.toml`, `wq_core.toml`, the locked limits, `pending` |
| `docs/` | `datasheet.md`, `review.md` (the design-review table), `crossings.md` (the crossings run), `model-sweep.md`, `interfaces.md`, `notes/` (design failures, cause and fix), `plots/` |

The coupled-oscillator analysis follows S. Seifi and H. Miar-Naimi, "Analysis of Oscillation
Amplitude and Phase Error in Multiphase LC Oscillators", International Journal of Engineering,
2013, section 2.
