# welquad — the crossings

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow (the specification, section 6, last paragraph):
slow and cold; fast and hot at low supply; passives against transistors. Where a block stops
working or misses a row there it is mended, and the case is kept as a row (supply and temperature)
or recorded here with the run that shows it mended (passives: the design review of the plan for
the drawn core, finding E5). The coil's coupling is a crossing too: the macro is signed off with
wq_ind's halves coupled by k = 0.6, and the uncoupled coil (k = 0) is recorded below with every row
it misses (the architecture, section 9.1; the design review, third review, findings F2 and G3).

All figures below are from the extracted core (wq_core, extracted from its drawing by signoff) with
the other blocks (tanks, coils, bias, buffers, detector path, comparator) as schematics, without
mismatch (`--samples 0`). benches/crossings.toml gives wq_core its layout as signoff/welquad.toml
does, so `make crossings` simulates what the sign-off simulates.

## The crossings

The corners are in `benches/crossings.toml` (a configuration outside signoff/, with the project's
cells and benches by the same paths as signoff/welquad.toml, and the rows that hold at every
corner repeated with the same limits, so that `signoff sim` judges them).

| crossing | process | vdd (V) | temp (C) | res, cap, hbt | why |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 | -40 | wcs | slow and cold; the same settings as the sign-off's cold corner |
| fast_hot_low | ff | 1.08 | 85 | bcs | fast and hot at low supply |
| ss_bcs | ss | 1.08 | 85 | bcs | passives against transistors, the slow corner's supply and temperature |
| ff_wcs | ff | 1.32 | -40 | wcs | passives against transistors, the fast corner's supply and temperature |
| ss_bcs_high | ss | 1.32 | -40 | bcs | the first passives crossing at the other end of supply and temperature |
| ff_wcs_low | ff | 1.08 | 85 | wcs | the second passives crossing at the other end of supply and temperature |

No one end of supply and temperature is the harder for every row, so each passives crossing runs at
both (run C5). For ss transistors with fast passives, 1.32 V and -40 C (ss_bcs_high) is the harder
end for stress (1.356 V against 1.227 V), tune_2400 (27.99 against 46.55 MHz), tune_2483 (29.11
against 48.73 MHz), the swing (674.5 mV, not settled, against 746.9 mV) and the detector's overdrive
(91.0 against 195.8 mV), and 1.08 V and 85 C (ss_bcs) for start-up (30.55 against 29.57 ns) and the
detector's gain (2.67 against 3.64 mV/deg). For ff transistors with slow passives, the fast corner's
end (1.32 V, -40 C, ff_wcs) is the harder for tune_2483 (33.65 against 68.14 MHz), tune_2400 (38.76
against 40.59 MHz), the swing (587.8 mV, not settled, against 692.6 mV) and stress (1.127 against
1.047 V); the constant-gm bias current is 21.5 uA a unit there and 32.7 uA at 1.08 V, 85 C
(ff_wcs_low), whose harder figures are the detector's overdrive (23.6 against 115.0 mV) and gain
(3.27 against 3.58 mV/deg) and start-up (33.48 against 33.02 ns).

Two rows carry their own conditions, which replace the crossing's temperature: current_disabled
runs at 85 C (so slow_cold's idle run is ss, 1.08 V, 85 C, wcs, which is the sign-off's slow
corner), and the project's stress row at -40, 27 and 85 C.

## Runs

| run | command | date, UTC | commit |
|---|---|---|---|
| C1, C2, C3 | the earlier crossings, on the schematic core (recorded in this file's history; cited by signoff/pending) | 2026-12-23, 09:20 to 10:32 | circuit and benches at b4ccb24 |
| C4 | `make crossings CROSS_JOBS=3`, with benches/crossings.toml giving wq_core no layout (the schematic core, without wire loads) | 2026-12-24, 18:56:34 to 19:46:29 | bcade89 (the coupled coil, coil_k = 0.6), tree committed |
| C5 | `make crossings CROSS_JOBS=3 PYTHON=build/venv/bin/python`, with wq_core's layout in benches/crossings.toml | 2026-12-24, 20:17:34 to 21:33:38 | bcade89 (the coupled coil, coil_k = 0.6) with uncommitted changes: benches/crossings.toml's layout key, quad.sp's print of the tanks' 2f common-mode ripple, benches/channels.inc regenerated with the coupled coil, comments in spice/wq_ind.spice |

Each run of `make crossings` is `signoff sim benches/crossings.toml BENCH --corner X --samples 0
--out build/crossings/BENCH/X` for each of 9 benches and 6 crossings. The benches are those of the
rows: biasup (bias), tune, swing, startup, quad and stress (oscillator core, tanks and buffers),
detsign (detector chain and comparator), idle (disabled current) and power. Not run at the
crossings: top (the whole circuit with its controller, about 20 minutes a corner) and pnoise (a
stretch estimate).

C4 did not serve: its 6 stress runs failed, since the stress deck names the extracted core's flat
inner nets (xdut.xcore.xs1_tg) and the schematic core has none such (ngspice: `RHS
"vecmax(abs(v(xdut.ip) - v(xdut.xcore.xs1_tg)))" invalid`), and its swing runs at slow_cold and
ff_wcs_low failed in the deck's own search: at band 3 code 8's vtune = 1.0 V reached 2401.6 MHz
(slow_cold) and 2400.6 MHz (ff_wcs_low), above 2.400 GHz, so the band search kept band 3, but under the vtune search's 2402 MHz
target, so the search left the frequency fm unset and ngspice stopped on `let f8 = fm` (`Error: RHS
"fm" invalid`). The wire loads the schematic core lacks are one more reason for C5, which is the
record below. In C5, 51 of 54 runs exited 0; the three that did not are the swing runs at
slow_cold, ff_wcs and ss_bcs_high (the swing bench's settling check, below). `make crossings` then
exited 2.

## Results (run C5)

"info" marks a figure that has no limit at that crossing; it is printed for information. Where
the specification's row for it is set at one corner alone, that row is named.

### Bias (wq_bias): biasup

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | stuck 0 cases; line current 20.42 uA a unit, settles in 37.5 ns, overshoot 4.2% | bias_startup: at most 0 cases | met | C5 |
| fast_hot_low | stuck 0; 41.93 uA, 23.5 ns, 1.8% | bias_startup | met | C5 |
| ss_bcs | stuck 0; 37.63 uA, 29.9 ns, 1.1% | bias_startup | met | C5 |
| ff_wcs | stuck 0; 21.53 uA, 26.7 ns, 8.0% | bias_startup | met | C5 |
| ss_bcs_high | stuck 0; 27.55 uA, 26.9 ns, 3.2% | bias_startup | met | C5 |
| ff_wcs_low | stuck 0; 32.68 uA, 25.7 ns, 3.6% | bias_startup | met | C5 |

Info: vcm 0.215 V (slow_cold), 0.363, 0.317, 0.229, 0.239, 0.351 V; vvar 0.707, 0.776, 0.830, 0.615,
0.752, 0.732 V; the block's supply current 20 us after en fell 0.22, 71.0, 8.0, 5.7, 0.45 and 71.1 nA
(same order as the table).

### Oscillator core, tanks and buffers: tune

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | reach_2400 33.76 MHz, reach_2483 39.41 MHz, 0 points with Q leading (2130.9 to 2545.6 MHz over the codes) | tune_2400, tune_2483: at least 0 MHz; tune_sequence: at most 0 points | met | C5 |
| fast_hot_low | 56.91, 60.80 MHz, 0 points (2306.0 to 2777.7 MHz) | the same | met | C5 |
| ss_bcs | 46.55, 48.73 MHz, 0 points (2315.7 to 2779.6 MHz) | the same | met | C5 |
| ff_wcs | 38.76, 33.65 MHz, 0 points (2135.5 to 2552.3 MHz) | the same | met | C5 |
| ss_bcs_high | 27.99, 29.11 MHz, 0 points (2332.6 to 2784.4 MHz) | the same | met | C5 |
| ff_wcs_low | 40.59, 68.14 MHz, 0 points (2120.7 to 2551.6 MHz) | the same | met | C5 |

### Oscillator core, tanks and buffers: swing

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | no figure: band 2, vtune 0.380 V, code 8 read 554.2 then 535.1 mV in the two windows (2% allowed: 10.7 mV); the smallest later window 472.4 mV (band 2, code 0, Q), still falling by up to 6.4% a window | info (swing: at least 600 mV at the slow corner alone) | run failed (settling check) | C5 |
| fast_hot_low | 797.0 mV peak differential (smallest of both stages at codes 0, 8, 15) | info | info | C5 |
| ss_bcs | 746.9 mV | info | info | C5 |
| ff_wcs | no figure: band 2, vtune 0.425 V, code 15 read 714.3 then 699.6 mV (allowed 14.0); smallest later window 587.8 mV (band 2, code 0, Q), falling by up to 2.4% | info | run failed (settling check) | C5 |
| ss_bcs_high | no figure: band 7, vtune 0.412 V, code 0 read 691.2 then 674.5 mV on Q (allowed 13.5); smallest later window 674.5 mV, falling by up to 2.4% | info | run failed (settling check) | C5 |
| ff_wcs_low | 692.6 mV | info | info | C5 |

The swing bench reads two windows of 10 periods from 14 ns and fails a point whose windows differ
by more than 2% (benches/figures.py): its 24 ns run is set for the slow corner (85 C), where it
runs in the sign-off. At the three crossings at -40 C the swing still falls between the windows, so
those runs give no figure; their smallest later window is an upper bound. The swing lies under
600 mV at slow_cold (at most 472 mV) and at ff_wcs (at most 588 mV), where the row does not hold
(the specification sets it at slow, 1.08 V, 85 C). The tail current follows the constant-gm
reference, about proportional to absolute temperature and to 1/R: 20.4 uA a unit at slow_cold
against 30 uA at tt.

### Oscillator core, tanks and buffers: startup

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | t90 46.85 ns (worst of 5 seeds), 0 seeds with Q leading; amplitude 0.500 V | startup: at most 150 ns; startup_sequence: at most 0 seeds | met | C5 |
| fast_hot_low | 24.41 ns, 0 seeds; 0.928 V | the same | met | C5 |
| ss_bcs | 30.55 ns, 0 seeds; 0.910 V | the same | met | C5 |
| ff_wcs | 33.02 ns, 0 seeds; 0.631 V | the same | met | C5 |
| ss_bcs_high | 29.57 ns, 0 seeds; 0.839 V | the same | met | C5 |
| ff_wcs_low | 33.48 ns, 0 seeds; 0.739 V | the same | met | C5 |

### Oscillator core, tanks and buffers: quad

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 0.219 deg at codes 8/8 (2441.2 MHz); 2f common-mode ripple 3.05 mV (I), 3.00 mV (Q) | quad_error: at most 3 deg (under mismatch; here without it) | met | C5 |
| fast_hot_low | 0.300 deg (2628.8 MHz); 9.26, 9.23 mV | the same | met | C5 |
| ss_bcs | 0.262 deg (2644.0 MHz); 5.04, 4.86 mV | the same | met | C5 |
| ff_wcs | 0.257 deg (2245.9 MHz); 2.31, 2.24 mV | the same | met | C5 |
| ss_bcs_high | 0.246 deg (2444.2 MHz); 3.07, 2.93 mV | the same | met | C5 |
| ff_wcs_low | 0.304 deg (2432.0 MHz); 2.28, 2.16 mV | the same | met | C5 |

quad runs at the mid-band point (band code and vtune) that benches/channels.inc gives the sign-off
corner of the same supply and temperature: cold's (band 1, vtune 0.350 V) at slow_cold, slow's (band
1, 0.484 V) at fast_hot_low, ss_bcs and ff_wcs_low, fast's (band 5, 0.323 V) at ff_wcs and
ss_bcs_high; with other transistors or passives that point lies off 2.440 GHz (2245.9 to 2644.0 MHz
above). The ripple (later window) has no row. Mismatch samples were not run at the crossings (the
locked row samples at the four sign-off corners).

### Oscillator core, tanks and buffers: stress

| crossing | figure (at -40 / 27 / 85 C) | limit | result | run |
|---|---|---|---|---|
| slow_cold | 1.014 / 1.071 / 1.109 V | stress (the project's row): at most 1.5 V at -40, 27 and 85 C | met | C5 |
| fast_hot_low | 1.070 / 1.120 / 1.169 V | the same | met | C5 |
| ss_bcs | 1.138 / 1.197 / 1.227 V | the same | met | C5 |
| ff_wcs | 1.035 / 1.079 / 1.127 V | the same | met | C5 |
| ss_bcs_high | 1.230 / 1.296 / 1.356 V | the same | met | C5 |
| ff_wcs_low | 0.959 / 1.003 / 1.047 V | the same | met | C5 |

The largest, 1.356 V, is at ss transistors with fast passives at 1.32 V and 85 C: the fast
resistors raise the tail current and the high supply the tank's peaks. Info: the junctions to the
substrate (vjunc_v, not held to the 1.5 V of the oxide) reach 1.52, 1.61, 1.62, 1.80, 1.94 and 1.52 V
(largest over the three temperatures, same order).

### Detector chain and comparator: detsign

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 0 wrong decisions; gain 2.43 mV/deg, LO at the mixer 338 mV, buffer 454 mV, mixer overdrive 36.4 mV | detector_sign: at most 0 decisions | met | C5 |
| fast_hot_low | 0; 3.24 mV/deg, 374 mV, 643 mV, 230.2 mV | the same | met | C5 |
| ss_bcs | 0; 2.67 mV/deg, 341 mV, 619 mV, 195.8 mV | the same | met | C5 |
| ff_wcs | 0; 3.58 mV/deg, 441 mV, 526 mV, 115.0 mV | the same | met | C5 |
| ss_bcs_high | 0; 3.64 mV/deg, 447 mV, 563 mV, 91.0 mV | the same | met | C5 |
| ff_wcs_low | 0; 3.27 mV/deg, 378 mV, 604 mV, 23.6 mV | the same | met | C5 |

Info: gain, LO, buffer swing and overdrive have no row; they stand against the plan's budgets on the
pending list (detector_gain: 5 mV/deg, 0.45 V of LO; detector_overdrive: 150 mV at cold). The
overdrive is lowest at ff_wcs_low (23.6 mV) and slow_cold (36.4 mV). The detsign deck drives the
buffers with 0.9 V peak differential at every crossing; C5 did not repeat C3's runs with the tank's
own swing.

### Disabled current: idle

| crossing | figure (at 85 C) | limit | result | run |
|---|---|---|---|---|
| slow_cold | 0.0364 uA | current_disabled: at most 2 uA at 85 C | met | C5 |
| fast_hot_low | 1.1995 uA | the same | met | C5 |
| ss_bcs | 0.0364 uA | the same | met | C5 |
| ff_wcs | 1.2435 uA | the same | met | C5 |
| ss_bcs_high | 0.0393 uA | the same | met | C5 |
| ff_wcs_low | 1.1995 uA | the same | met | C5 |

### Power: power

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 9.02 mW | info (power_enabled: at most 18 mW at typical alone) | info | C5 |
| fast_hot_low | 18.66 mW | info | info | C5 |
| ss_bcs | 15.94 mW | info | info | C5 |
| ff_wcs | 14.53 mW | info | info | C5 |
| ss_bcs_high | 16.78 mW | info | info | C5 |
| ff_wcs_low | 15.23 mW | info | info | C5 |

fast_hot_low draws 18.66 mW, more than the 18 mW that the specification sets at typical alone.

## Mends

None in the circuit: every row with a limit at the crossings held at every crossing in C5 (tune_2400,
tune_2483, tune_sequence, startup, startup_sequence, bias_startup, quad_error, stress,
detector_sign, current_disabled), so no block was changed and no `at` row was added to
signoff/welquad.toml. benches/crossings.toml now gives wq_core its layout (C4 could not run the
stress deck on the schematic core). Not closed:
- the swing bench gave no figure at slow_cold, ff_wcs and ss_bcs_high (C5): its windows are set for
  85 C, and at -40 C the swing has not settled by them;
- the swing bench's band search and vtune search use two targets (2.400 and 2.402 GHz): a band whose
  top end lies between them stops the deck with an ngspice error (C4, slow_cold and ff_wcs_low);
- what stands out for information: the swing at slow_cold (at most 472 mV) and ff_wcs (at most
  588 mV), the supply draw at fast_hot_low (18.66 mW), and the detector's gain and overdrive
  against the plan's budgets (already on the pending list).

## The uncoupled coil (coil_k = 0)

wq_ind's halves uncoupled (k = 0) is the same circuit as before the coupled coil: the tanks' common
mode (the coil halves to their centre tap against the tank nodes' capacitance to vss) then has
1.25 nH and resonates at or just above twice the oscillation frequency. Its record is the
clean-clone CI run of commit 05ec77d (`.ci/run`, make test 2579 s, exit 0, 2026-12-24: the circuit
with the uncoupled coil), at the four sign-off corners with the extracted core; runs K1 to K3 check
it from today's tree.

Rows missed at k = 0:

| row | figure at k = 0 | limit | where | run |
|---|---|---|---|---|
| stress (the project's row) | 1.586 V (1.5858) | at most 1.5 V | fast, 85 C | CI of 05ec77d; K1: 1.5858 V |
| model_agreement | 1.168 deg at tt, 1.468 slow, 1.133 fast, 1.674 cold | at most 0.5 deg | every corner | CI of 05ec77d |
| cm_resonance (a row added after 05ec77d) | 0.943 at tt, 0.966 slow, 0.918 fast, 0.976 cold | at least 1.3 | every corner | K3 |
| phase_noise (stretch, gates nothing) | -108.45 dBc/Hz at cold (-109.82 the best corner) | at most -110 | every corner | CI of 05ec77d |

Every other row of signoff/welquad.toml met in the CI run of 05ec77d (README, its results tables).

| run | command | date, UTC | tree |
|---|---|---|---|
| K1 | `signoff sim build/hc/k0/k0.toml stress --corner fast --at coil_k=0 --samples 0 --out build/hc_k0_stress`, and the same with `--at coil_k=0.6` (build/hc_k06_stress) | 2026-12-24, 20:07:25 to 20:08:36 | bcade89 with uncommitted changes (quad.sp's ripple print, benches/channels.inc regenerated with the coupled coil) |
| K2 | `signoff sim build/hc/k0/k0.toml quad --corner tt --at coil_k=0 --samples 0 --out build/hc_k0_quad`; the same with `--at coil_k=0.6` at 21:38:37 to 21:39:24 | 2026-12-24, 20:07:25 to 20:08:33 | as K1 |
| K3 | `signoff sim signoff/welquad.toml cmres --corner X --at coil_k=0 --out build/hc_k0_cmres_X` for tt, slow, fast and cold; without `--at` (k = 0.6) at tt and fast | 2026-12-24, 19:57:33 to 20:01:12; k = 0.6 at 21:38:37 to 21:39:17 | as K1, with benches/cmres.sp and its row uncommitted |

signoff refused `--at coil_k=0` on the stress and quad benches of signoff/welquad.toml at the time
of K1 and K2 ("the deck of bench stress never uses {coil_k}"): coil_k is read in spice/wq_ind.spice,
not in those decks. K1 and K2 ran a configuration in the build folder with copies of the two decks
and one added line naming {coil_k}; the decks now carry that line (`.csparam stress_k={coil_k}`,
`.csparam quad_k={coil_k}`), and K4 repeats K1 at 85 C from signoff/welquad.toml itself.

| run | command | date, UTC | tree |
|---|---|---|---|
| K4 | `signoff sim signoff/welquad.toml stress --corner fast --at temp=85 --at coil_k=0 --samples 0` | 2026-12-24, 21:47 | the commit after bcade89 that adds those lines: vmax_v 1.5858 V, missed |

| figure | k = 0 | k = 0.6 | run |
|---|---|---|---|
| stress at fast, -40 / 27 / 85 C | 1.284 / 1.401 / 1.586 V (missed at 85 C) | 1.152 / 1.205 / 1.267 V | K1 |
| quad at tt, codes 8/8, band 3, vtune 0.439 V | 0.225 deg at 2450.1 MHz | 0.293 deg at 2440.2 MHz | K2 |
| tanks' 2f common-mode ripple at tt (later window), I and Q | 35.3, 34.3 mV | 2.26, 2.09 mV | K2 |
| cm_resonance: f_cm / (2 f_max), tt | 0.943 (f_cm 5.13 GHz, f_max 2720.0 MHz) | 1.864 (10.14 GHz) | K3 |
| the same at slow | 0.966 (5.06 GHz, 2619.1 MHz) | not run | K3 |
| the same at fast | 0.918 (5.20 GHz, 2833.2 MHz) | 1.811 (10.26 GHz) | K3 |
| the same at cold | 0.976 (5.11 GHz, 2618.5 MHz) | not run | K3 |

f_cm is the lowest over both tanks, band 0 and 7 and vtune 0.2 and 1.0 V (band 7, vtune 0.2 V at each
corner). Not run at k = 0: the six crossings above, model_agree (its figures at k = 0 are the CI
run's), and every other bench from today's tree.
