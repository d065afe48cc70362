# model_trim's skew reading scattered by 0.2 deg

**Failure.** The first whole run of model_trim at tt and cold with mismatch samples (signoff sim
signoff/welquad.toml model_trim --corner tt,cold, 2026-12-24) gave resid_deg 1.108 and 1.205 at tt
samples 1 and 2, over the 1 deg of trim_model_mismatch. The buffers' skew (the outputs' Q lag beyond
the inputs') at the nominal corner read -0.02 deg in one run and -0.13 deg in another of the same
deck whose frequency differed by 15 MHz.

**Cause.** The skew was read from the outputs' fundamentals over 12 LO periods (241 points of the
20 ps grid) at the end of the first segment. Over 12 periods the reading of the ideal inputs alone
scattered from 89.75 to 90.22 deg; over 24 and 48 periods it read 90.02 to 90.05.

**Fix.** The skew is read over 48 periods (19.6 ns) at the ends of both segments at e = 0, as the
outputs' lag less the inputs' (model/detector.py). The rerun (same command, with the code of commit 80e2a7a): tt
samples 1 and 2 read 0.813 and 0.927 deg, every tt sample within 0.93 deg.
