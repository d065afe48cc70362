# welquad — the project's design-review table

Each finding of the plan's design review (R1 to R13) with the test or run that shows it handled,
and its result. A result names the run that made it; "not run yet" says why.

| id | finding (short) | test or run | result |
|---|---|---|---|
| R1 | trim on the Gmc tail is not linear in phase | trim on the Gm tail (wq_stage: 16/8/4/2-unit slices, gate-switched); transistor core at codes 0, 8, 15 | Transistors, whole oscillator and buffers at tt, stage 2 at code 8, stage 1 at codes 0/4/8/12/15: error +5.31/+2.88/+0.32/-2.32/-4.20 deg, 0.61 to 0.66 deg a code, monotonic (`signoff sim signoff/welquad.toml quad --corner tt --samples 0 --at c1=0,4,8,12,15`, 2026-12-23). The model's step at every code and corner is not run yet: the model's rows are not built (pending `model`) |
| R2 | weak coupling multiplies the pre-trim error | m0 = 1 (Gm and Gmc tails equal at code 8); bench quad over 10 fixed-seed mismatch samples | m0 = 1 (both tails 76 units at code 8). quad_error over 10 fixed-seed samples at tt: 0.17 to 1.55 deg (limit 3). The model test at m = 0.5, 1, 1.5 is not run yet (pending `model`); tests/test_phasor.py holds the closed form near m = 1 only |
| R3 | two modes; nothing chose one | Gmc crossing chosen so that Q lags I above resonance; tune, quad and startup (5 noise records) print the sequence; rows tune_sequence, startup_sequence | Q lags I in every point and seed run: tune (16 points a corner), startup (5 seeds a corner) and quad, all four corners, q_leads = 0 (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). The model's growth-rate ratio is not built (pending `model`) |
| R4 | tank centred without the quadrature offset | tank sized for the offset; tune at every corner | tune at the four corners: 2.400 GHz reached with 21.99 (fast) MHz to spare at worst, 2.4835 GHz with 17.01 (cold) MHz (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). At cold the codes first tuned 12 to 16 MHz each and missed both ends; fixed in the varactor bias (docs/notes/wq_bias-vvar-tracking.md). The crossings run is not run yet (pending `crossings`) |
| R5 | bank drain bias draws current | drain resistors return to NOR(bit, not en), sourced from vsw; idle at band 000 and 111 | idle at band 000 and 111, 85 C: 0.032 uA (slow and cold at 85 C) to 0.97 uA (fast at 85 C), limit 2 uA (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). The first runs drew 158.6 uA at fast, 85 C: the comparator's SR latch sat balanced and the buffers' tails leaked; fixed (docs/notes/wq_comp-idle-latch.md). power at band 111, tt: 14.6 mW (limit 18) |
| R6 | over-voltage at 1.32 V; supply-following tail | constant-gm reference; bank drains at vsw; varactors AC-coupled, gate bias vvar; buffer inputs AC-coupled; project row stress | stress (project row, oxide and channel pairs of every core and buffer device): 1.10 to 1.21 V over the four corners (limit 1.5) (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23); fast at 85 C: 1.10 to 1.21 V over the four corners (limit 1.5)_HOT. Junctions to the substrate are printed apart (vjunc_v, up to 1.91 V) and not held to 1.5 V |
| R7 | no detector common mode works at cold | channels at vcm 0.3 V, gates at vg from a replica, PMOS preamp and StrongARM; detsign at cold prints the mixer overdrive | detsign prints the mixer's overdrive at the LO peak: 119 mV at tt, 138 at fast, 62 at slow, 83 at cold (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). Decisions are right at every corner, but cold and slow stay under the plan's 150 mV budget (pending `detector_overdrive`) |
| R8 | detector gain and offset unbudgeted | detsign prints gain (mV/deg) and offset (deg) | detsign prints the gain at the filter and at the comparator and the offset: 3.41 mV/deg at the filter and 27.7 mV/deg at the comparator at tt (2.19 and 18.0 at cold, 2.42 and 18.2 at slow, 3.68 and 31.7 at fast); half the difference of the two polarities' flip phases is 0.02 deg at tt and -0.42 to +0.44 deg over the ten samples, and their mean, which the search sees, -0.23 to +0.59 deg (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). The gain stays under 5 mV/deg and the LO at the mixer under the plan's 0.45 V (pending `detector_gain`). model_trim is not built (pending) |
| R9 | after-trim budget; rails | half-LSB slice in stage 2; rounding against the residue; sat and the stage-2 move; Icarus bench with odd/even sums and both rails | Half-LSB slice in stage 2 (wq_stage `half`), rounding against the one-sided residue and the rail move in rtl/wq_ctrl.sv; Icarus bench tests/logic/tb_wq_ctrl.sv (cases written by hand: odd and even sums, both rails, clamps, sat, abort): failures = 0 (`bash tests/logic/run.sh bench`, 2026-12-23); the whole circuit's search at four corners in top (R12 line). model_trim over -5..+5 deg is not built (pending) |
| R10 | detsign can't midpoint two fixed phases | detsign bisects the phase in each polarity; planted offset in both signs | detsign bisects the source phase in each Q polarity (+-8 deg to 1/64 deg) and prints both flip phases; tests/test_detsign.py runs it at tt with a planted offset of each sign, and a signal offset in both orders: 8 passed (`python3 -m pytest -q tests/test_detsign.py`, 771 s, 2026-12-23). detector_sign and its 10 mismatch samples: 0 wrong decisions (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23) |
| R11 | swing at slow away from code 8 | swing at codes 0, 8, 15 | swing at slow prints each stage at codes 0, 8 and 15: 621 mV at worst (stage 2 at code 0; 635/621, 692/693 and 735/754 mV for I/Q at codes 0, 8, 15; limit 600) (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23) |
| R12 | injected mismatch mis-scaled | model/inject.py converts degrees to dl by the exact phasor solve; top prints the error before trim | model/inject.py converts +3 deg to dl with the exact driven phasor solve at tt (dl = -0.026631, benches/inject.inc). top prints the error before the search: 2.16 deg at tt, 1.14 at slow, 2.63 at fast, 2.25 at cold; after the search 0.28, 0.11, 0.17 and 0.75 deg (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). The same dl is used at every corner; conversion at each corner is not built |
| R13 | no CI budget | CPU time of each bench in the CI log | CI prints the time of each bench's runs after the sign-off (benches/run_times.py, tests/test_run_times.py). In the run named below, with 8 jobs on 8 cores: top 1126 s for its longest corner (the plan's budget is 10 min), detsign 572 s, startup 501 s, tune 368 s; every other bench under 4 min (`signoff run signoff/welquad.toml -j 8`, commit c87ba0f, 2026-12-23). top over its budget is on the pending list |

## Second review of the plan

Cases found by reading the plan and the specification, each with the shortest run that shows it.

| case | finding (short) | test or run | result |
|---|---|---|---|
| S1 | the rail extension, worded as "toward that side", would move stage 2's code the wrong way | rtl/wq_ctrl.sv `moved_code2`: rail 15 lowers stage 2 by 4, rail 0 raises it by 4, limited to 0..15, opposite rails move nothing; Icarus bench tests/logic/tb_wq_ctrl.sv, cases written by hand with the expected code2 (rail 15: 8 to 4; rail 0: 8 to 12; clamps at 0 and 15; rail after the full move sets sat) | Already handled: the bench's rail cases give code2 = 4 from rail 15 and 12 from rail 0, failures = 0 (`bash tests/logic/run.sh bench`, 2026-12-23); in the phasor model, tests/test_phasor.py (rail move) shows the 4-code move of stage 2 worth about 4 codes of stage 1 in the same direction, passed (`python3 -m pytest -q tests/test_phasor.py`, 2026-12-23) |

## Review of the first circuit, and of the plan for the drawn core

Findings D1 to D9 (the review of the first circuit) and E1 to E5 (the review of the plan for the drawn
core and the model) that the drawn core's work closes, each with its run. D4, D6, D9, E1 and E3 belong to
the model: their runs are in the section "The model, the controller's benches and the circuit faults" below.

| id | finding (short) | test or run | result |
|---|---|---|---|
| D1 | swing held at band 3, 0.6 V, not at the lowest frequency in use | swing finds, at its corner, the largest band code that reaches 2.400 GHz and the one below it, searches vtune for 2.400 GHz with stage 1 at codes 0, 8, 15, and prints each point's band, vtune, frequency and both swings | Schematic, slow: 621.5 mV at worst (stage 2, band 3, vtune 0.572 V, stage 1 at code 0, 2399.6 MHz), under the 630 mV aimed at and over the row's 600 (`signoff sim signoff/welquad.toml swing --corner slow --samples 0`, deck of commit 4e7f021, figures re-read from that run's log after the point-frequency check changed, 2026-12-23). Extracted core: five of six points read before the run passed its 30-minute time-out at slow, smallest 643.5 mV (stage 2, band 1, vtune 0.286 V, code 0) (`.ci/run` on a clean clone, commit d98285e, 2026-12-23); the time-out is now 60 minutes, not run again whole |
| D2 | benches read before the oscillator settled | each bench reads two windows and benches/figures.py fails a record whose windows differ by more than 0.05 deg, 2% of amplitude or 1 MHz (corequad too); tests/test_figures.py | Old windows against settled (quad at codes 8/7 with the coil error): tt -0.011 deg, slow -0.191, cold +0.100, and +0.254 at cold, codes 13/7; tune's old window at slow read up to 4.35 MHz high (`signoff sim ... quad|tune --corner C --samples 0`, deck of commit 4e7f021, 2026-12-23; docs/notes/settled-windows.md). In the sign-off every record settled: every quad, detsign, startup and top record settled except tune at tt, fast and cold (band 0 at 0.2 V moved 1.7 to 2.8 MHz between its windows from 20 and 30 ns) and top's readings before the search at slow (1.23 then 1.29 deg from 30 and 44 ns) (`.ci/run` on a clean clone, commit d98285e, 2026-12-23). Fixed: tune reads from 60 and 70 ns (band 0 and band 7 at 0.2 V and 1.0 V then moved 0.3 MHz at most at tt, fast, cold and slow; experiment copy of the deck with those points, 2026-12-23; docs/notes/tune-window.md), top reads before the search from 50 and 64 ns. Later the cause was found in the vtune pin (B6): with 20 pF at the pin tune reads from 20 and 30 ns. Later, for the CI time (D7), each window pair was moved to where the runs showed the figure settled, the check unchanged: quad 40 and 48 ns (its outputs follow the buffers' offset loop for about 10 ns after the tanks: windows from 26 and 36 ns failed at cold sample 8), corequad 24 and 34 ns with 20 crossing pairs averaged (one pair at 10 ps scattered 0.06 deg and failed slow sample 6 in CI), tune two back-to-back 8-period windows from 15 ns, startup 70 and 80 ns, top 24 and 38 ns; every record settled in `.ci/run` on a clean clone, commit 4108383, 2026-12-24. Then the reading's first crossing was found extrapolated by ngspice's meas (a count from rise=1 after td; docs/notes/meas-first-crossing.md): every count now starts at the second crossing after a window's start, and quad reads 20-cycle windows from 38 and 47 ns at a 10 ps step, all 40 records settled (at most 0.024 deg apart; `signoff sim signoff/welquad.toml quad -j 7`, 2026-12-24) |
| D3 | a behavioural source between wq_lpf and wq_pre in the sign-off deck | benches/detsign.sp wires the filter to the preamplifier; tests/test_detsign.py writes its own copy (build/tests/detsign_planted.sp) with the planted source and runs it through its own configuration that includes the project's; test_planted_copy_only_in_the_copy checks the deck | `grep -n "bofs\|fpo" benches/*.sp`: nothing. tests/test_detsign.py, 9 passed, 168 s, the two planted orders at once (`python3 -m pytest -q tests/test_detsign.py`, 2026-12-23) |
| D5 | top read 0.35 to 0.6 deg below quad on the same state | cause: top drove the band pins from ideal sources, quad through 1 kohm, and the band pins feed the bank gates of both tanks; both benches now include benches/pins.inc, and top reads two settled windows before and after the search (docs/notes/top-quad-agreement.md) | top and quad at the same codes, schematic core (`signoff sim ... top|quad --corner C --samples 0`, quad with `--at c1=K --at c2=7 --at dli=-0.026631`, deck of commit a1fd0ab, 2026-12-23): tt before 2.658 against 2.681 deg, after 0.441 against 0.474 (codes 12, 7); cold before 2.788 against 2.816, after 0.120 against 0.129 (codes 13, 7): every pair within 0.04 deg. The pin coupling itself is a finding of the circuit (B1 below). With the readings fixed (counts from the second crossing after a window's start, top's windows before from 22 and 31 ns; docs/notes/top-quad-agreement.md): top before 1.814 deg at tt and 1.836 at cold against quad's 1.816 and 1.839 at codes 8, 7 (-0.002 and -0.003 deg; `signoff sim signoff/welquad.toml top --samples 0 -j 4`, 2026-12-24) |
| D7 | CI's time | top: 100 MHz bench clock with the controller's own SETTLE = 3 (30 ns a trial; the phase settles within 0.03 deg in 12 to 14 ns), 261 s at tt and 287 s at cold (docs/notes/top-run-time.md); detsign: bias settled from the operating point, 2 clocks a decision over +-4 deg, 6 decisions a polarity: 193 s a run at tt and cold against 440 s (same flips within the new 0.125 deg resolution, gain 3.38 against 3.41 mV/deg at tt; `signoff sim signoff/welquad.toml detsign --corner tt|cold --samples 0`, commit 7c96c9a, 2026-12-23); pytest's planted detsign runs at once ; on the drawn core, cut again: detsign one clock a decision from a 60 ns first probe (570 ns a run, was 1101; same flips at tt, cold and two cold samples), quad two 12-cycle windows from 40 and 48 ns (54 ns), corequad 20-pair windows from 24 and 34 ns (44 ns), startup windows from 70 and 80 ns (90 ns a record), tune two 8-period windows from 15 ns (24 ns a point), swing's search at 10 ps from a 0.25 V kick, top a 2.5 mA kick, readings from 24 and 38 ns, a 120 MHz bench clock with SETTLE = 3 (25 ns a trial; 360 ns a run) (docs/notes/corequad-reading.md, detsign-run-time.md, tune-swing-run-time.md, top-run-time.md) | make test took 4579 s (76 min) (`.ci/run` on a clean clone, commit d98285e, 2026-12-23): the sign-off of welquad 4385 s, pytest 173 s; longest runs tune 1730 s, swing 1774 s (time-out), startup 1010 s, top 833 s (on the extracted core, against 261 to 287 s on the schematic), detsign 361 s; quad's 40 runs 8055 CPU-s and detsign's 24 runs 7287. Over the 50 minutes planned (pending `ci_budget`). After the drawn core: 6359 s in the CI run of commit c8178ea (CPU-s over the runs 43 339 for welquad, 4257 for corequad); after the cuts 4020 s (67 min), exit 0 (`.ci/run` on a clean clone with an empty HOME, commit 4108383, 2026-12-24): welquad's runs 27 921 CPU-s, corequad's 2085, longest startup 1137 s, tune 1430, swing 1336, top 598, detsign 301; pytest 319 s beside the sign-off. Still over the 50 minutes, top over 7 minutes a run and pytest over 3 (pending `ci_budget`). Then: quad at a 10 ps step with 20-cycle windows from 38 and 47 ns once the first-crossing reading was fixed (40 runs 2295 CPU-s alone on the machine, against 5424 at 5 ps in the CI run of commit b8093c9), top's windows before from 22 and 31 ns and after from 8 and 17 ns after done (about 340 ns a run); tried and not taken: detsign at 25 and 30 ps (its step control rejected the longer steps: 27 841 points at 30 ps against 28 721 at 20), tune at 10 ps (25% faster, but its frequency read up to 0.07% off), start-up windows before 70 ns (cold seed 1's amplitude still fell 3% from 60 to 80 ns), reltol 2e-3 and 5e-3 (the same iterations a point). Result: make test took 2202 s (37 min), exit 0, alone on the machine (`.ci/run` on a clean clone with an empty HOME, commit 35a9629, 2026-12-24): longest runs tune 809 s, swing 744, startup 616, top 411 (6.9 minutes) and detsign 161 s; CPU-s over the runs 14 437 for welquad (detsign 3382, tune 3109, quad 2226, startup 2197, top 1559) and 1624 for corequad; pytest 144 s beside the sign-off. Within the 50 minutes, top and detsign within 7 minutes a run, pytest within 3. With the model's benches, the flow and the four faults: make test 2255 s (38 min, under the 60 planned for everything), exit 0 (`.ci/run` on a clean clone with an empty HOME, commit f590983, 2026-12-24): model_trim's 24 runs 1727 CPU-s, model_agree's 4 runs 1533 (398 s the longest), the flow 92 s, the faults 208 s; the clean-clone .ci/run of commit 05ec77d (empty HOME, 2026-12-24): make test 2579 s (43 min, under 60), model_trim's 24 runs 1958 s, model_agree's 4 runs 1757 s (459 s the longest), tune 2180 s over 4 runs (572 s the longest), the flow 89 s. With the pairs over unequal amplitudes in the common-mode network and the buffers' table: 5524 s (92 min, commit 1ea4418); after the model's grids were cut, trim_dnl moved to its own DC bench and wq_core's sign-off ran beside welquad's: 4483 s (commit 5db9575) and 4334 s (72 min), exit 0 (clean-clone .ci/run of commit b17deb8, empty HOME, 2026-12-25): model_trim's 24 runs 11 129 s, detsign 3826, tune 3502, model_agree 3410; over the 50 minutes (pending `ci_budget`, docs/notes/model-run-time.md) |
| D8 | drawing makes an I/Q capacitance difference | symmetric mirrored core; coupling bus on TopMetal2, each line between two vss shields (two I-Q neighbours coupled the tanks by 5 fF and moved the error 0.5 deg in a first drawing); `make caps` prints the four tank nets' extracted capacitance in CI | C_ip 39.08, C_in 37.26, C_qp 37.58, C_qn 38.18 fF; I - Q a side 0.288 fF (0.016% of 1.85 pF), implied -0.018 deg; coupling between the tanks 0.045 fF (`make caps` in `.ci/run` on a clean clone, commit d98285e, 2026-12-23). Redrawn in wider fingers (B4): C_ip 35.37, C_in 33.64, C_qp 34.02, C_qn 34.42 fF, I - Q a side 0.289 fF, implied -0.0181 deg, coupling 0.046 fF (`make caps`, commit d3376ba, 2026-12-23). The quad bench at tt moved from 0.314 deg (schematic core) to 0.280 deg (extracted; `signoff sim signoff/welquad.toml quad --corner tt --samples 0`, commit d98285e, 2026-12-23); core_quad_error on the extracted core: corequad on the extracted core at tt 0.80 deg with a first drawing and, with the shielded bus, 0.25 deg at cold (`signoff sim signoff/wq_core.toml corequad --corner cold --samples 0`, commit d98285e, 2026-12-23); the row over its samples at every corner has not run: in the whole run above make test stopped after the welquad sign-off failed, before signoff/wq_core.toml (make test now runs both) |
| E2 | mismatch samples ran at tt alone | the locked rows now sample quad_error and core_quad_error at every corner, detector_sign_mismatch at tt and cold | quad_error sampled at every corner: 0.06 to 3.75 deg; three cold samples over 3 deg (3.75, 3.51, 3.12), worst tt 2.28, slow 2.68, fast 2.42 (`.ci/run` on a clean clone, commit d98285e, 2026-12-23): a miss, on the pending list. detector_sign_mismatch at cold: 0 wrong over 10 samples, residue at the outputs -0.15 to +0.24 deg (`signoff sim signoff/welquad.toml detsign --corner cold`, commit 7c96c9a, 2026-12-23) and in the whole run |
| E4 | a configured cell with no layout makes a kind-analog row unmet | wq_core is the only cell of signoff/wq_core.toml; benches/corequad.sp includes wq_tank, wq_ind, wq_buf and wq_bias itself (their devices are in no layout) | signoff/wq_core.toml: drc and lvs pass (`signoff run signoff/wq_core.toml --only drc,lvs`, commit d98285e, 2026-12-23), the planted layout fault fails lvs (the faults check of the same configuration, layout branch, 2026-12-23); its whole run is not recorded yet |
| E5 | passives crossings cannot be `at` rows | benches/crossings.toml (six crossings, outside signoff/), `make crossings`, docs/crossings.md | 54 runs, every row met at every crossing, nothing to mend (runs C1 to C3, docs/crossings.md, commit b4ccb24's circuit, 2026-12-23); no supply or temperature case needed a row of its own |

## Findings of this round

| case | finding (short) | test or run | result |
|---|---|---|---|
| B1 | the band pins b2..b0 drive the bank switch gates of both tanks, so the pin node couples the two tanks and its source impedance moves the error | quad circuit at tt, band pins through 1 kohm against 1 Mohm and kit buffers (experiment variants of the quad deck, 2026-12-23, docs/notes/top-quad-agreement.md) | 2.68 deg through 1 kohm or a kit buffer, 2.48 deg through 1 Mohm: 0.20 deg. Benches drive the pins as a kit cell does; a local gate driver per tank inside the macro is not built (pending `band_pin_coupling`) |
| B2 | detsign's bias was read before it settled | detsign at cold from en's edge, vcm and the filter's common mode over 800 ns (experiment copy of the deck, 2026-12-23) | vcm 0.162 V at 200 ns, 0.199 at 350 ns, 0.215 at 800 ns: the old probe-0 window (295 to 335 ns) read the mixer's overdrive 83 mV at cold and 119 at tt; with the bias settled from the operating point it is 59 and 80 mV (pending `detector_overdrive`) |
| B3 | detsign drives 0.9 V peak differential at every corner, while the tank gives about 0.43 V at cold | detsign at slow_cold with the tank's own swing (crossings run C3, docs/crossings.md) | no wrong decision; gain 1.87 mV/deg at the filter, LO 257 mV, buffer 321 mV (pending `detector_gain`) |
| B4 | the extracted core simulated three times slower than its schematic: the extraction makes one device of each drawn finger (606) | quad at tt on the extracted core against the schematic core (`signoff sim signoff/welquad.toml quad --corner tt --samples 0`, with and without `--schematic`, commit 0c93d1a, 2026-12-23) | 306 s against 105 s. Redrawn in wider fingers (tails 16u, pairs 6u, footer 20u): 196 devices, quad at tt 153 s at a 5 ps step; DRC 0, LVS match, I - Q tank-net difference -0.018 deg (docs/notes/extracted-device-count.md) |
| B5 | a 16u tail finger mirrored from a 4u diode carries 1.43x its current density (the kit model's narrow-width effect) | the redrawn core at tt: supply current and power (same note) | 18.76 mW, over the 18 mW row; with wq_bias's nb_gm and nb_gmc diodes drawn as one 16u finger at 120 uA: 15.10 mW, 30.1 uA a 4u width, bias start-up 26.6 ns with no case stuck (biasup at tt); the 8u LSB and 4u half slices carry 0.83x and 0.70x their share; redrawn as one finger of 9.5u and one of 5.5u, which carry 1.01 and 1.00 their share at tt (0.95 and 0.86 at cold): trim_dnl 0.041 LSB at tt and 0.097 at cold, trim_model_mismatch 0.813 deg (`signoff sim signoff/welquad.toml model_trim --corner tt,cold`, 2026-12-24; docs/notes/trim-lsb-weight.md) |
| B6 | the frequency drifted for 50 ns after start-up: the varactors pump charge onto their channel node vt, which relaxes through the vtune pin's 10 kohm | one tune point at fast on the extracted core, averages every 10 ns (copies of the tune run folder, commit 81fc820, 2026-12-23; docs/notes/tune-settling.md) | vt 0.223 V at 10 ns, 0.203 at 60 ns; the gate bias within 1 mV. With 20 pF at the pin (as a loop filter holds it) 0.6 MHz from 20 to 30 ns: tune reads from 20 and 30 ns (39 ns a point, was 80): at fast 28.8 MHz to spare for 2.400 GHz and 24.0 for 2.4835, at cold 32.2 and 32.1, no point with Q leading, every point settled (signoff sim tune at fast and cold, 2026-12-23) |
| B7 | the stress row at fast and 85 C: a Gmc pair device's drain at the tank's crest while its common source follows gates in the other tank's common-mode dip | stress at fast, 85 C (CI run of commit 0c93d1a; signoff sim at commit 81fc820, 2026-12-23; docs/notes/stress-gmc-fast-hot.md) | 1.578 and 1.580 V against 1.5; the Gmc pair twice as wide read 1.411 V but lost 10% of the swing, which the swing row at slow cannot spare; open (pending `welquad:spec:stress`) |
| B8 | quad_error at cold missed (3.75 deg) from the output buffers: their input pair's offset shifts each output's DC, and a DC offset moves a rising zero crossing by asin(V_dc / V_pk), 2.6x magnified by the output pole | quad at cold with the phase at the tanks read beside the outputs' (docs/notes/wq_buf-mismatch.md, 2026-12-23) | tanks within 0.75 deg, buffers up to 3.96 deg; with the gate bias fed back from the opposite output and a 2.55 mA tail on 430 ohm loads: worst 1.45 deg at cold and 0.77 at tt over the 10 samples, power 15.72 mW at tt |
| B9 | bias_startup counted a stuck case at fast: the nb_pre replica read 3.22 uA 1 us after en fell, its gate and drain at -10 uV | the biasup run folder at fast by hand with trap and with gear, and one replica at DC (docs/notes/biasup-trap-ringing.md, 2026-12-23) | 28 fA at DC: the reading was the trapezoidal rule's undamped alternating error on the replica's VCVS-driven drain charge. The deck sets gear: 0.16 fA, stuck 0 at all four corners (`signoff sim signoff/welquad.toml biasup -j 2`, 2026-12-23; settle 22.8 ns at fast, 37.5 at cold) |
| B10 | core_quad_error gave no value at slow sample 6 in CI ("not settled, 0.074 then 0.134 deg") | the same deck read in 8-cycle windows every 4 ns, each an average of 8 crossing pairs (docs/notes/corequad-reading.md) | settled within 0.004 deg from 18 to 82 ns: one crossing pair a window at 10 ps scatters by about 0.06 deg. corequad now averages 20 pairs a window as quad does: slow, 10 samples, all settled (moved at most 0.002 deg), worst 0.478 deg (`signoff sim signoff/wq_core.toml corequad --corner slow -j 3`, 2026-12-23) |

## The model, the controller's benches and the circuit faults

| id | finding (short) | test or run | result |
|---|---|---|---|
| D4 | model/pairs.py simulated its own copy of the pairs' sizes on an ideal bias | every block simulation of the model includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (model/spice.py; model/kit.py and its corner table gone); model_trim and model_agree list their cells in signoff/welquad.toml; a missing or garbled block output raises (tests/test_model_blocks.py) | model_trim at every corner (`signoff sim signoff/welquad.toml model_trim --samples 0 -j 4`, commit e7f12ff, 2026-12-24): trim DC, tank AC, the drawn core driven, the detector chain, about 80 CPU-s a run; resid_deg 0.724 tt, 0.674 slow, 0.871 fast, 0.873 cold; trim_dnl 0.23 to 0.33 LSB; no rail; growth-rate ratio of the two modes 2.18 to 2.30 (docs/notes/model-own-copies.md); in the clean-clone `.ci/run` of commit f590983: trim_model 0.873 deg worst (cold), trim_model_mismatch 0.41 to 0.88 deg over 19 samples and 1.013 at tt sample 2 (pending), trim_dnl 0.33 LSB, no rail |
| D6 | top injected tt's conversion at every corner | make inject: the model's coil error for +3 deg at each corner's mid-band point into benches/inject.inc (tt -3.64%, slow -3.59%, fast -3.60%, cold -4.00%), chosen in the deck by supply and temperature | top before the search (`signoff sim signoff/welquad.toml top -j 4`, commit e7f12ff, 2026-12-24): 2.995 deg at tt, 2.730 slow, 3.083 fast, 2.573 cold (the transistors' error moved 3.44, 3.10, 3.58 and 3.00 deg from their own -0.45 to -0.50 at codes 8 and 7) (docs/notes/inject-per-corner.md) |
| D9 | the trim holds only near the vtune at which it was found; the production test ran at 2.48 GHz | the production test at mid-band: top and quad at each corner's 2.440 GHz point (make channels, benches/channels.inc; the model's production point from benches/channels.csv); the stretch row trim_band: after one mid-band trim the model's error at 2.400 and 2.4835 GHz, each on its band code with vtune retuned, over -5 to +5 deg | top at mid-band: after the search 0.405 deg tt, 0.506 slow, 0.358 fast, 0.364 cold (codes 14 and 7); transistors at tt, codes 11 and 7 with a coil error: 0.712 deg at 2.400 GHz, 0.797 at 2.44, 0.812 at 2.4835, so with each channel on its own band code the drift is about 0.1 deg, where band 3 alone over 0.2 to 1.0 V had moved it by 0.7 (docs/notes/production-midband.md); trim_band from the model 0.825 tt, 0.555 slow, 0.986 fast, 0.583 cold (`signoff sim ... model_agree`, 2026-12-24), met, but read through a model that misses model_agreement (below). No tank change was made: the first attempt at the cause is the band code per channel, which the radio's band calibration gives, with the controller's ports unchanged |
| E1 | D9 as a binding row cannot close | trim_band is a stretch row of the project's own in signoff/welquad.toml; model_agree reads the band's ends on transistors after a +3 deg trim | band ends on transistors after the model's codes (12 and 7): 0.89 to 1.37 deg at the four corners, against 0.01 to 0.34 from the model; top's own search goes on to code 14, which the model's larger step stops short of (docs/notes/model-agreement.md) |
| E3 | a half-width trim MSB cannot fail trim_model | the fault trim_msb_half (drawn and netlisted alike, `build = "make layout"`) aimed at the project's row trim_dnl, the DC of the drawn core's tails (bench trimdc since model_trim stopped on the fault before its figure, docs/notes/model-trim-fault-range.md); model_trim also counts rail points (row trim_rails) | on a patched copy (`make layout`, `signoff sim signoff/welquad.toml model_trim --corner tt`, 2026-12-24): trim_dnl 6.36 LSB against 0.5 (0.24 without the fault), trim_model 1.02 deg and 3 rail points; LVS of wq_core still matched (`signoff run signoff/wq_core.toml --only drc,lvs` on the copy). With trimdc (`signoff sim signoff/welquad.toml trimdc` on the patched copy, 2026-12-25): 6.47 to 7.13 LSB over the four corners, 0.041 and 0.097 without the fault at tt and cold |
| B11 | the model's trim step is 18 to 22% larger than the transistors' | model_agree: seven transistor points a corner against the model (codes 0, 8, 15; +-3 deg; the band's ends) | diff_deg 1.189 tt, 1.494 slow, 1.187 fast, 1.694 cold against 0.5: unmet, on the pending list; cause not found, four attempts recorded (docs/notes/model-agreement.md) |
| B12 | the mux's I path without the cross gates that match its load to Q's | the fault mux_no_crossbar (a patch of spice/wq_mux.spice) aimed at detector_sign | on a patched copy (`signoff sim signoff/welquad.toml detsign --corner tt,cold --samples 0`, 2026-12-24): the residue at the outputs moved from 0.017 deg to -0.70 at tt and -1.10 at cold, where the decision at -1 deg comes out wrong: caught at cold |


## Third review: the tanks' common mode, the model's pairs and buffers

| id | failing case | severity | fix, or reason for none | test or run | result |
|---|---|---|---|---|---|
| F1 | the model's trim step 18 to 22% too large: its pairs were driven with the tanks' common mode held, where the oscillator's tanks ride a 2f common-mode ripple | model_agreement missed | model/pairs.py drives each tank with one source across it, among both coils, tanks and buffers, so the common mode is free (docs/notes/model-pairs-common-mode.md) | tests/test_model_pairs.py (a known common-mode impedance gives its ripple within 10%, 2.2% off; the held deck fails); model_agree | diff_deg (all seven points, at the outputs) 0.171 at tt, 0.127 slow, 0.339 fast, 0.436 cold against 0.5 (`signoff sim signoff/welquad.toml model_agree --corner X --samples 0`, 2026-12-24, tree of commit 5d24a78; tt with the pairs at 50 steps a period, the others at 25); codes 0, 8, 15 within 0.30 deg |
| F2 | wq_ind's halves uncoupled: the tanks' common mode resonated at 5.1 GHz, on 2f, and a Gmc device saw 1.586 V at fast, 85 C | stress missed | halves coupled by k = 0.6 (K element), each 2.5 nH / (1 + k); the datasheet asks k >= 0.35; row cm_resonance (docs/notes/coil-common-mode.md) | stress at fast, 85 C; cmres at every corner; quad's 2f ripple | stress 1.267 V (`signoff sim signoff/welquad.toml stress --corner fast --at temp=85`, 2026-12-24; 1.586 with `--at coil_k=0`); f_cm / 2 f_max 1.81 to 1.93 (0.92 to 0.98 at k = 0); ripple 1.9 to 2.4 mV at tt (14 to 46 at k = 0) |
| F4 | stale head of layout/wq_core.py, an old layout picture with its legend on the pins, README status wording, channels not regenerated, channels.csv read in two places | documents | head and picture redrawn; README says which rows simulate the extracted core; make channels and make inject run again; model/core.py channels() is the one reader | reading; tests/test_channels.py | done (2026-12-24) |
| F5 | the buffers turn the tanks' 12 to 17% amplitude difference under a coil error into 0.6 deg at the outputs; the model added one skew read at equal amplitudes | model_agreement missed | model/buffers.py: each buffer's delay on a grid of its own and the other's amplitude and of frequency, both modes, applied at the solve's amplitudes (docs/notes/model-buffers-amplitude.md) | tests/test_model_buffers.py; model_agree's injected points and band ends | +-3 deg at the outputs, model against transistors: tt -3.82/+3.08 against -3.67/+2.96, cold -4.35/+3.27 against -3.92/+3.10; band ends within 0.34 deg at every corner (same runs as F1) |
| F6 | the pairs measured at one amplitude: the tank error under a coil error 13 to 16% off | model_agreement missed | the pairs over A_1 / A_2 = 1/1.5 to 1.5 (five ratios, a cubic spline in ln ratio); for the CI's time, three ratios from 1/1.7 to 1.7 (docs/notes/model-run-time.md) | model_agree at the tanks | tanks within 0.31 deg at tt; the rest is the tanks' third harmonic, which moves their crossings (docs/notes/model-buffers-amplitude.md) |
| G3 | coupling 2.5 nH halves without rescaling gives 7.5 nH at k = 0.5 | band lost | halves at 2.5 nH / (1 + k), same R | tests/test_coil.py | 5 nH and Q = 10 at k = 0 and 0.6, common mode 1.25 nH (1 - k) / (1 + k): 4 passed |
| G4 | capacitance to vss at the tank nodes would pull the common-mode resonance back onto 2f | the ripple 5 to 7 times | none added; the resonance held >= 1.3 x 2 f_max by row cm_resonance | cmres at every corner | see the cm_resonance row |

## Review of the datasheet

| id | failing case | severity | fix, or reason for none | test or run | result |
|---|---|---|---|---|---|
| H1 | datasheet outran the design: trim curve from the uncoupled coil, vvar's fast charge claimed, trim_model_mismatch's miss unstated, stress row misnamed | documents | curve redrawn; bullets, row name corrected | make curve-quad, tt, commit c3b4aea | -0.656 deg a code (was -0.492) |
