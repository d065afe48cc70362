# The trim's LSB slice carried 0.81 of its share

**Seen.** trim_model_mismatch (model_trim with the detector's gain and offset from fixed-seed mismatch
samples at tt and cold, limit 1 deg) read 1.013 deg at tt sample 2 in the clean-clone .ci/run of commit
f590983 (2026-12-24); the other 19 samples read 0.41 to 0.88 deg. That sample's detector offsets and its
pre-trim error left the search one code short at -5 and -1 deg injected, where the trim's step was one of
its large ones: the steps of the tail current over the codes alternated, and trim_dnl read 0.24 LSB at
tt and 0.33 at cold (0.48 in a cold sample). On transistors the quadrature error's steps alternated
0.43 and 0.66 deg, in the model 0.51 and 0.75.

**Cause.** The tails copy wq_bias's nb_gm diode, one 16u/0.5u finger. A mirror copies its diode's current
density only at the diode's finger width: in the kit's model a narrower finger at the same gate voltage
carries less per um (narrow-width effect). The LSB slice was one finger of 8u and the half-LSB slice
(stage 2) one of 4u, half and a quarter of a 16u finger by width. At a drain of 0.4 V on wq_bias's
nb_gm (an operating point of wq_bias with one finger of each width beside a 16u one, at each corner's
model libraries; ngspice by hand, 2026-12-24, the deck not kept), as a fraction of half (for the 4u and
5.5u fingers, a quarter of) a 16u finger's current:

| width | tt | slow | fast | cold |
|---|---|---|---|---|
| 8u (LSB, as drawn) | 0.81 | 0.82 | 0.78 | 0.74 |
| 9.5u | 1.01 | 1.03 | 0.99 | 0.95 |
| 10u | 1.08 | 1.10 | 1.06 | 1.02 |
| two 16u fingers in series | 0.95 | 0.96 | 0.94 | 0.92 |
| 16u at L = 1u | 1.48 | 1.43 | 1.59 | 1.83 |
| 4u (half-LSB, as drawn) | 0.67 | 0.69 | 0.63 | 0.55 |
| 5.5u | 1.00 | 1.03 | 0.95 | 0.86 |

So code steps that turned the LSB on were 19% short, and stage 2's half-LSB offset was about 0.7 of its
half LSB at tt (0.67 here at a 0.4 V drain; 0.70 in the note on the extracted device count).

**Fix.** The LSB slice is one finger of 9.5u and the half-LSB slice one of 5.5u, each set for its share
at tt, in wq_stage and in wq_core's drawing alike (LVS matches; DRC clean: `signoff run
signoff/wq_core.toml --only drc,lvs`, 2026-12-24). A series pair of 16u fingers tracks the corners a
little better (0.92 to 0.96) but needs two slots of the tail array where one is free. A longer finger
does not scale with 1/L: 16u at L = 1u carries 0.74 of a 16u/0.5u finger at tt (0.71 to 0.91 over the
corners), not half.

**After** (`signoff sim signoff/welquad.toml model_trim --corner tt,cold -j 7`, 2026-12-24, working tree
on commit fa6a7e5): trim_model 0.695 deg at tt and 0.566 at cold (were 0.724 and 0.873);
trim_model_mismatch worst 0.813 deg at tt sample 2 (was 1.013), cold samples 0.39 to 0.81; trim_dnl
0.041 LSB at tt and 0.097 at cold (were 0.24 and 0.33), 0.06 to 0.25 over the samples. The pre-trim
error at pin codes 8 and 7 moved from -0.57 to -0.34 deg at tt in the model (make inject, benches/inject.inc
regenerated, 2026-12-24), as the half-LSB slice now carries its full share.
