# detsign took 500 s a run

**Seen.** detsign's 24 runs (detector_sign at four corners, detector_sign_mismatch at tt and cold)
took 10946 CPU-s in the last CI run, the longest 516 s, and 501 s at cold alone; the two planted
copies of tests/test_detsign.py made pytest take 529 s. The CI budget (design review, finding D7; 50
minutes for make test) wants at most 7 minutes a run in CI, about 250 s alone, and 3 minutes for pytest.

**Cause.** A run's time follows the time it simulates (about 0.42 to 0.46 s per ns at the 20 ps step,
one thread, at tt and cold alike; the PSP devices' evaluation is most of it). The deck simulated 1101 ns:
a first probe of 220 ns at e = 0, then 12 probes of 2 clocks of the tester's 25 MHz clock (80 ns).

**Measured** (copies of the deck's run folder at cold, run with ngspice directly, 2026-12-23):
- The filter's difference at e = 0 after the start, with Q's sources started at their crest as before:
  -4.4 mV over the first 5 ns, -0.33 mV at 35 to 40 ns, -0.13 mV (0.05 deg) at 45 to 50 ns, -0.04 mV at
  55 to 60 ns. The operating point put the crest's 0.9 V of DC across Q's buffer inputs, and the
  buffers' coupling and bias network let it go in about 13 ns a time constant. With Q started at its own
  zero crossing (a quarter period after I's) it is -1.4 mV over the first 5 ns, -0.045 mV at 30 to 35 ns
  and within 0.02 mV of its later level from 35 ns.
- The common mode: the LO's rectification through the mux's pass gates and the mixer's switches takes
  the filter's CM from vcm (215.4 mV in the operating point) to 65 mV below it within 10 ns, and pulls
  vcm to 205 mV; vcm then comes back over hundreds of ns:
  211.7 mV at 55 to 95 ns, 213.8 at 175 to 215, 215.3 at 550 (a copy with a first probe of 100 ns, Q
  started at zero). The mixer's overdrive at the LO peak falls as the channels' CM rises with it: at
  e = 0, 43.5 and 41.4 mV at 60 and 90 ns in that copy, 38.8 mV at 195 ns in the old deck's run, 36.4
  mV at 570 ns in the new deck's. The old first probe's 220 ns did not wait for it to end: its readings
  (from 175 to 215 ns) took overdrive, vcm and vg partway.
- A differential decision does not need the CM back: the flips at cold and tt without mismatch and in
  the two mismatch samples at cold are the same as with the old schedule (table below).
- A 2 deg phase step at cold: the filter's difference is at 97% of its final value 30 to 35 ns after it
  (4.76 of 4.93 mV), 98.6% from 35 to 40 ns.
- The step: at 40 ps a copy with a first probe of 100 ns ran 236 s against 263 s at 20 ps (ngspice's step control, not the
  largest step, then sets most points), and the outputs' skew moved by 0.058 deg and the overdrive by
  0.9 mV. At 25 ps the new deck ran 201 s at cold and 196 s at fast (238 and 281 s at 20 ps), with the
  same decisions, but the gain read 0.8 and 1.1% lower and the overdrive 33.3 against 36.4 mV at cold
  and 135.4 against 102.4 mV at fast (a reading at one instant, the gate's crest, which moves with where
  the steps fall): the step stays 20 ps.

**Change** (benches/detsign.sp):
- Every decision after the second on one clock: the phase is applied 5 ns after a rising edge and the
  comparator decides at the next, 35 ns later. The controller waits 3 clocks, so the bench's decisions
  see less settling than the product's: the harder case (the deck says so).
- The first probe (e = 0) lasts 60 ns: its decision at the edge at 55 ns, the gain's first point read
  from 35 to 55 ns, the outputs' skew over 97 LO periods from 15 ns. Q's sources start at their zero
  crossing, which makes the filter's difference settle by 35 ns.
- The second probe (the gain's second point) keeps 2 clocks, so the gain reads the settled filter from
  35 to 75 ns after its phase step, as before.
- The state figures (LO at the mixer, buffer swing, overdrive, detector current, vcm, vg) are read in a
  last 30 ns at e = 0 and inv = 0 (from 10 ns after inv returns to 0), where the CM has come back
  furthest, instead of in the first probe.
- 570 ns a run in all. Nothing else moved: the 25 MHz clock and its edges, 6 decisions a polarity over
  +-4 deg, the drive, the circuit, the figures' definitions.

tests/test_detsign.py: the planted searches take 4 decisions a polarity (0.5 deg resolution; was 5),
which still leaves the planted residue at -1.25 or -1.5 deg, 0.25 deg or more beyond the +-1 deg that
the wrong count reads; its checks scale their tolerance with the resolution as before. The planted
copy is the deck with the planted source, nothing else changed.

**Runs.** Before: the deck of commit c8178ea; after: commit c9f56b1. `signoff sim signoff/welquad.toml
detsign --corner cold|tt --samples 0 --out build/t/NAME -j 1`, and `--corner cold --samples 2 -j 2`
for the samples (the nominal run and samples 1 and 2); the old deck's samples ran as copies of the new
samples' run folders (the same netlist and seeds, the old deck's text) with ngspice, two at once. All
2026-12-23, on this machine with other work on it (load average 10 to 17 on 8 cores, before and after
alike); times are wall clock a run.

| run | wrong | flip0, flip1 (deg) | residue (deg) | offset (deg) | residue_out (deg) | gain (mV/deg) | lo_mv | overdrive (mV) | vcm (V) | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| cold, before | 0 | -0.0625, 0.0625 | 0 | 0.0625 | 0.044 | 2.4217 | 338.07 | 38.84 | 0.21376 | 509 |
| cold, after | 0 | -0.0625, 0.0625 | 0 | 0.0625 | 0.019 | 2.4295 | 337.50 | 36.38 | 0.21523 | 238 |
| tt, before | 0 | 0.0625, -0.0625 | 0 | -0.0625 | 0.047 | 3.7291 | 434.77 | 57.64 | 0.29199 | 484 |
| tt, after | 0 | 0.0625, -0.0625 | 0 | -0.0625 | 0.017 | 3.7455 | 434.64 | 54.97 | 0.29253 | 223 |
| cold sample 1, before | 0 | -0.5625, 0.4375 | -0.0625 | 0.5 | -0.118 | 2.4148 | 341.56 | 44.80 | 0.21874 | 488 |
| cold sample 1, after | 0 | -0.5625, 0.4375 | -0.0625 | 0.5 | -0.148 | 2.4047 | 340.87 | 41.31 | 0.22027 | 239 |
| cold sample 2, before | 0 | -0.5625, 0.6875 | 0.0625 | 0.625 | 0.114 | 2.5522 | 344.16 | 28.70 | 0.23376 | 507 |
| cold sample 2, after | 0 | -0.5625, 0.6875 | 0.0625 | 0.625 | 0.093 | 2.5680 | 342.69 | 24.27 | 0.23625 | 255 |

Every flip, residue and offset is the same. The gain moves by 0.2 to 0.6%, the LO by under 0.5%, the
outputs' skew by up to 0.03 deg (its reading moves by about that between windows of the same run); the
overdrive reads 2.5 to 4.4 mV lower and vcm 1.5 to 2.5 mV higher, read later in the CM's return (the
overdrive figures that the pending list quotes, 38.8 mV at cold and 57.6 at tt, were read partway).

detector_sign at slow and fast with the new deck (commit c9f56b1, `--samples 0 -j 1`, the two at once,
2026-12-23): 0 wrong at both; slow flips -0.0625 and 0.0625 deg, gain 2.6723 mV/deg, 260 s; fast flips
-0.0625 and 0.0625 deg, gain 3.9853 mV/deg, 281 s. The old deck was not run at slow and fast here.

pytest (`time python3 -m pytest -q tests`, commit c9f56b1, 2026-12-23, the same machine): 73 passed,
179 s (the planted pair about 170 s of it).

**Open.** fast (281 s) and slow (260 s) run longer than cold (238 s) and pass the 250 s aimed at; what
is left to cut costs a figure's meaning (the gain's probe on one clock reads the gain 2 to 3% low) or
moves the figures (a 25 ps step: 201 s at cold and 196 s at fast, but the overdrive moves by up to 33
mV). The overdrive figure itself, one instant at the gate's crest, moves with the step; a mean over
the crests would read steadier (not changed here: it would change the figure's definition). pytest's 179 s leaves nothing to spare on a busy machine. Not run: the
mismatch samples at tt and samples 3 to 10 at cold with the new deck; a whole `make test`.
