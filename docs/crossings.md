# welquad — the crossings

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the
crossings that the specification's ranges allow (the specification, section 6, last paragraph):
slow and cold; fast and hot at low supply; passives against transistors. Where a block stops
working or misses a row there it is mended, and the case is kept as a row (supply and temperature)
or recorded here with the run that shows it mended (passives: the design review of the plan for
the drawn core, finding E5).

All figures are from the schematic, without mismatch (`--samples 0`): the runs below were made before the
core was drawn, with the circuit and benches of commit b4ccb24 (before the benches' settled-window checks and
detsign's shorter schedule). benches/crossings.toml gives wq_core no layout key, so `make crossings` still
runs the schematic core.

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
both. For ss transistors with fast passives, 1.32 V and -40 C (ss_bcs_high) is the harder end for
stress (1.335 V against 1.254 V), tune_2400 (32.3 against 37.6 MHz), tune_2483 (39.3 against 43.5 MHz)
and the swing (755 against 846 mV), and 1.08 V and 85 C (ss_bcs) for start-up (33.5 against 30.8 ns)
and the detector's gain and overdrive. For ff transistors with slow passives, the fast corner's end
(1.32 V, -40 C, ff_wcs) is the harder for nearly every figure: tune_2483 (20.4 against 52.9 MHz),
tune_2400 (33.1 against 51.5 MHz), the swing (568 against 685 mV), stress (1.128 against 1.042 V);
the constant-gm bias current is 21.5 uA there and 32.6 uA at 1.08 V, 85 C (ff_wcs_low), whose only
harder figure is the detector's overdrive (102 against 136 mV).

Two rows carry their own conditions, which replace the crossing's temperature: current_disabled
runs at 85 C (so slow_cold's idle run is ss, 1.08 V, 85 C, wcs, which is the sign-off's slow
corner), and the project's stress row at -40, 27 and 85 C.

## Runs

| run | command | date | commit |
|---|---|---|---|
| C1 | `make crossings` with the four corners slow_cold, fast_hot_low, ss_bcs, ff_wcs (CROSS_CORNERS), 3 jobs | 2026-12-23, 09:20 to 10:03 UTC | circuit and benches at b4ccb24; benches/crossings.toml's four corners as committed in cfabb92 |
| C2 | `make crossings CROSS_CORNERS="ss_bcs_high ff_wcs_low"`, 3 jobs | 2026-12-23, 10:04 to 10:21 UTC | circuit and benches at b4ccb24; benches/crossings.toml at cfabb92 |
| C3 | `signoff sim benches/crossings.toml detsign --corner slow_cold --samples 0 --at amp=0.432 --out build/crossings-extra/detsign_amp/slow_cold`, and the same at ff_wcs with `--at amp=0.568` | 2026-12-23, 10:22 to 10:32 UTC | as C2 |

Each run of `make crossings` is `signoff sim benches/crossings.toml BENCH --corner X --samples 0
--out build/crossings/BENCH/X` for each bench and crossing; its exit status was 0 for all 54 runs
(every row judged met). The benches are those of the rows: biasup (bias), tune, swing, startup,
quad and stress (oscillator core, tanks and buffers), detsign (detector chain and comparator), idle
(disabled current) and power. Not run at the crossings: top (the whole circuit with its controller,
about 20 minutes a corner) and pnoise (a stretch estimate).

## Results

"info" marks a figure that has no limit at that crossing; it is printed for information. Where
the specification's row for it is set at one corner alone, that row is named.

### Bias (wq_bias): biasup

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | stuck 0 cases; line current 20.4 uA, settles in 41.3 ns, overshoot 3.4% | bias_startup: at most 0 cases | met | C1 |
| fast_hot_low | stuck 0; 41.8 uA, 26.0 ns, 1.9% | bias_startup | met | C1 |
| ss_bcs | stuck 0; 37.6 uA, 34.5 ns, 1.5% | bias_startup | met | C1 |
| ff_wcs | stuck 0; 21.5 uA, 29.4 ns, 8.2% | bias_startup | met | C1 |
| ss_bcs_high | stuck 0; 27.5 uA, 29.0 ns, 2.9% | bias_startup | met | C2 |
| ff_wcs_low | stuck 0; 32.6 uA, 28.5 ns, 5.2% | bias_startup | met | C2 |

Info: vcm 0.215 V (slow_cold), 0.363, 0.317, 0.229, 0.239, 0.351 V; vvar 0.707, 0.776, 0.830, 0.615,
0.752, 0.732 V; the block's supply current 20 us after en fell 0.22, 60.0, 7.1, 5.6, 0.46 and 60.1 nA
(same order as the table).

### Oscillator core, tanks and buffers: tune

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | reach_2400 35.02 MHz, reach_2483 24.26 MHz, 0 points with Q leading (2150.9 to 2567.4 MHz over the codes) | tune_2400, tune_2483: at least 0 MHz; tune_sequence: at most 0 points | met | C1 |
| fast_hot_low | 44.15, 43.95 MHz, 0 points (2317.4 to 2819.2 MHz) | the same | met | C1 |
| ss_bcs | 37.59, 43.53 MHz, 0 points (2329.4 to 2803.4 MHz) | the same | met | C1 |
| ff_wcs | 33.10, 20.41 MHz, 0 points (2149.7 to 2563.4 MHz) | the same | met | C1 |
| ss_bcs_high | 32.33, 39.27 MHz, 0 points (2349.9 to 2800.2 MHz) | the same | met | C2 |
| ff_wcs_low | 51.50, 52.93 MHz, 0 points (2130.8 to 2564.6 MHz) | the same | met | C2 |

### Oscillator core, tanks and buffers: swing

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 432.1 mV peak differential (smallest of both stages at codes 0, 8, 15) | info (swing: at least 600 mV at the slow corner alone) | info | C1 |
| fast_hot_low | 888.0 mV | info | info | C1 |
| ss_bcs | 845.6 mV | info | info | C1 |
| ff_wcs | 568.2 mV | info | info | C1 |
| ss_bcs_high | 754.8 mV | info | info | C2 |
| ff_wcs_low | 684.8 mV | info | info | C2 |

The swing falls under 600 mV at slow_cold and at ff_wcs, where the row does not hold (the
specification sets it at slow, 1.08 V, 85 C). The tail current follows the constant-gm reference,
which is about proportional to absolute temperature and to 1/R: 20.4 uA a unit at slow_cold
against 30 uA at tt. slow_cold has the settings of the sign-off's cold corner, where the swing
bench does not run, so 432 mV is the first swing figure at cold.

### Oscillator core, tanks and buffers: startup

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | t90 50.02 ns (worst of 5 seeds), 0 seeds with Q leading; amplitude 0.475 V | startup: at most 150 ns; startup_sequence: at most 0 seeds | met | C1 |
| fast_hot_low | 28.98 ns, 0 seeds; 0.866 V | the same | met | C1 |
| ss_bcs | 33.51 ns, 0 seeds; 0.874 V | the same | met | C1 |
| ff_wcs | 33.86 ns, 0 seeds; 0.626 V | the same | met | C1 |
| ss_bcs_high | 30.84 ns, 0 seeds; 0.818 V | the same | met | C2 |
| ff_wcs_low | 33.04 ns, 0 seeds; 0.734 V | the same | met | C2 |

### Oscillator core, tanks and buffers: quad

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 0.565 deg at codes 8/8, band 3, vtune 0.6 V (2397.6 MHz) | quad_error: at most 3 deg (under mismatch; here without it) | met | C1 |
| fast_hot_low | 0.343 deg (2584.5 MHz) | the same | met | C1 |
| ss_bcs | 0.302 deg (2601.0 MHz) | the same | met | C1 |
| ff_wcs | 0.398 deg (2394.1 MHz) | the same | met | C1 |
| ss_bcs_high | 0.377 deg (2619.3 MHz) | the same | met | C2 |
| ff_wcs_low | 0.258 deg (2378.5 MHz) | the same | met | C2 |

Mismatch samples were not run at the crossings (the locked row samples at the four sign-off corners).

### Oscillator core, tanks and buffers: stress

| crossing | figure (at -40 / 27 / 85 C) | limit | result | run |
|---|---|---|---|---|
| slow_cold | 1.095 / 1.127 / 1.128 V | stress (the project's row): at most 1.5 V at -40, 27 and 85 C | met | C1 |
| fast_hot_low | 1.135 / 1.110 / 1.172 V | the same | met | C1 |
| ss_bcs | 1.254 / 1.229 / 1.218 V | the same | met | C1 |
| ff_wcs | 1.128 / 1.113 / 1.093 V | the same | met | C1 |
| ss_bcs_high | 1.335 / 1.313 / 1.317 V | the same | met | C2 |
| ff_wcs_low | 1.042 / 1.037 / 1.022 V | the same | met | C2 |

The largest, 1.335 V, is at ss transistors with fast passives at 1.32 V and -40 C: the fast
resistors raise the tail current and the high supply the tank's peaks. Info: the junctions to the
substrate (vjunc_v, not held to the 1.5 V of the oxide) reach 1.50, 1.57, 1.58, 1.76, 1.87 and 1.48 V
(largest over the three temperatures, same order).

### Detector chain and comparator: detsign

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 0 wrong decisions; gain 2.19 mV/deg, LO at the mixer 304 mV, buffer 398 mV, mixer overdrive 82.6 mV | detector_sign: at most 0 decisions | met | C1 |
| fast_hot_low | 0; 3.02 mV/deg, 374 mV, 597 mV, 46.2 mV | the same | met | C1 |
| ss_bcs | 0; 2.33 mV/deg, 341 mV, 553 mV, 30.9 mV | the same | met | C1 |
| ff_wcs | 0; 3.18 mV/deg, 398 mV, 472 mV, 135.9 mV | the same | met | C1 |
| ss_bcs_high | 0; 3.32 mV/deg, 410 mV, 519 mV, 113.6 mV | the same | met | C2 |
| ff_wcs_low | 0; 3.07 mV/deg, 371 mV, 541 mV, 102.3 mV | the same | met | C2 |
| slow_cold, drive 0.432 V | 0; 1.87 mV/deg, 257 mV, 321 mV, 102.2 mV | the same | met | C3 |
| ff_wcs, drive 0.568 V | 0; 2.80 mV/deg, 371 mV, 436 mV, 153.8 mV | the same | met | C3 |

Info: gain, LO, buffer swing and overdrive have no row; they stand against the plan's budgets on the
pending list (detector_gain: 5 mV/deg, 0.45 V of LO, 0.55 V of buffer; detector_overdrive: 150 mV at
cold). The overdrive is lowest at ss_bcs (30.9 mV) and fast_hot_low (46.2 mV), under the 62 mV that
the pending list records for the slow corner. The detsign deck drives the buffers with 0.9 V peak
differential at every corner; run C3 drives them with the tank's own swing at that crossing (the
swing bench's smallest, above), and the decisions stay right.

### Disabled current: idle

| crossing | figure (at 85 C) | limit | result | run |
|---|---|---|---|---|
| slow_cold | 0.0323 uA | current_disabled: at most 2 uA at 85 C | met | C1 |
| fast_hot_low | 0.9111 uA | the same | met | C1 |
| ss_bcs | 0.0323 uA | the same | met | C1 |
| ff_wcs | 0.9655 uA | the same | met | C1 |
| ss_bcs_high | 0.0359 uA | the same | met | C2 |
| ff_wcs_low | 0.9111 uA | the same | met | C2 |

### Power: power

| crossing | figure | limit | result | run |
|---|---|---|---|---|
| slow_cold | 7.99 mW | info (power_enabled: at most 18 mW at typical alone) | info | C1 |
| fast_hot_low | 16.57 mW | info | info | C1 |
| ss_bcs | 13.99 mW | info | info | C1 |
| ff_wcs | 13.11 mW | info | info | C1 |
| ss_bcs_high | 15.08 mW | info | info | C2 |
| ff_wcs_low | 13.50 mW | info | info | C2 |

## Mends

None: every row held at every crossing, so no block was changed, no `at` row was added to
signoff/welquad.toml and no passives case needed a mend. What stands out is printed above for
information: the swing at slow_cold (432 mV) and ff_wcs (568 mV), and the detector's gain and
overdrive against the plan's budgets (already on the pending list).
