# The model's block simulations doubled the CI's time

**Seen.** The clean-clone `.ci/run` of commit 1ea4418 (2026-12-24) took 5524 s (92 minutes) against
the 50 planned. Since the pairs were driven over unequal amplitudes with the tanks' common mode free,
and the buffers got their own table, a model_trim run cost about 620 CPU-s (`signoff sim
signoff/welquad.toml model_trim --corner tt --samples 0`, commit 1ea4418, 2026-12-25: ngspice 624
CPU-s; pairs 206, the buffers' four transients about 380, the detector 29), and the sign-off runs it
24 times (four corners, ten mismatch samples at tt and at cold), model_agree four times more, and
the planted fault trim_msb_half four times more, for a DC figure.

**Cause.** Grids chosen for accuracy alone: the pairs at five amplitude ratios with a 3-period read
window, the buffers at five amplitudes times five segments (I and Q each at its own amplitude with
the other at 0.75 and 1.33 times), 705 ns a transient, in both modes and at two more frequencies in
every run; and row trim_dnl read from the end of model_trim.

**Fix.** Each cut measured against the grid it replaces, on one corner's record:
- model/pairs.py: a 2-period window (was 3), and five ratios from 1 / 1.7 to 1.7 (was 1 / 1.5 to 1.5:
  mismatch samples reach 0.634 and 1.583). Three ratios were tried first: 126 CPU-s against 218 at tt,
  errors after the search within 0.074 deg and the errors at codes 0, 4, 8, 12 and 15 and at -3 and
  +3 deg within 0.046 deg of five ratios; but in the clean-clone `.ci/run` of commit 5db9575
  (2026-12-25) model_agree missed at cold, 0.516 deg against 0.5 (inj_m3). On that run's cold record
  the production-band points were solved again with new pair tables: three ratios -0.518 deg at
  inj_m3, five ratios from 1 / 1.7 with 2 periods -0.454 (198 CPU-s), five from 1 / 1.5 with 3
  periods, the old grid, -0.421 (208 CPU-s). Kept: five from 1 / 1.7 with 2 periods. Fewer
  amplitudes were tried on the tt record and not taken: without 0.55 V the errors moved 0.038 deg,
  without 0.55 and 0.9 V 0.129 deg; a code-15 transient at ratio 1 alone, its step carried to the
  other ratios, moved them 0.09 to 0.18 deg.
- model/buffers.py: the amplitudes step by the ratio grid's own 4/3 from 0.28 to 1.18 V, so that a
  segment with the two buffers at neighbouring amplitudes reads both (I at A_k with the other at
  4/3, Q at A_(k+1) with the other at 3/4): 16 segments and 570 ns a transient against 25 and 705
  ns, and the grid starts below a weak stage's amplitude (docs/notes/model-trim-fault-range.md).
  On a first lattice from 0.30 V (cold, a patched copy's header, 2026-12-25) the tables read within
  0.12 deg of the old grid's at the old amplitudes and the skew d_Q - d_I within 0.02 deg; the lattice
  then moved to 0.28 V, since at its top point, 1.26 V, cold mismatch sample 8 still drifted 0.057 deg
  after 40 ns (0.0045 at 1.18 V), and segments where both buffers have just moved got 40 ns as well.
  Tried and not taken: 14 steps a period (delays moved 0.2 to 0.4 deg, unlike between I and Q), 20 ns
  later segments (a tt mismatch sample drifted 0.050 deg) and 30 ns first segments (the
  equal-amplitude tables moved 0.13 deg).
- model_trim reads the buffers at the drive frequency alone: the sweep's frequencies move both
  buffers alike, and dropping the two frequency transients moved its errors after the search by
  0.011 deg at tt (record of commit 1ea4418). model_agree, whose band points lie 1.7% off, keeps them.
- Row trim_dnl reads benches/trimdc.py, a few CPU-seconds a corner, so the fault needs no transient.
- make test runs wq_core's sign-off beside welquad's on two more jobs.

**Result.** Clean-clone `.ci/run` with an empty HOME: 4483 s at commit 5db9575 (three pair ratios;
model_agreement 0.516 deg at cold, missed) and 4334 s (72 minutes), exit 0, at commit b17deb8 (five
ratios; model_agreement 0.491 at cold, met), 2026-12-25. model_trim's 24 runs summed 11 129 s of wall
clock with the machine full (523 s the longest), model_agree's 4 runs 3410 s, the faults 319 s. Still
over the 50 minutes: pending `ci_budget`.
