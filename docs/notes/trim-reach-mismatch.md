# Mismatch samples whose own error takes the search past its reach

**Seen.** model_trim over the ten mismatch samples at tt (`signoff sim signoff/welquad.toml
model_trim --corner tt,cold`, working tree after commit 1ea4418, 2026-12-25): resid_deg 0.35 to 1.50,
five samples over the row's 1 deg: sample 7 1.499, sample 5 1.074, sample 10 1.018, sample 1 1.003,
sample 2 1.000; 0.799 at tt without mismatch. Samples 1, 5 and 7 end on a rail at the sweep's far
end: their own error at the pin codes (+1.40, +1.62 and -4.18 deg at the tanks; sample 7's tanks
differ by 936 against 894 fF) adds to the injected -5..+5 deg. In the clean-clone `.ci/run` of commit
b17deb8 (pairs at five ratios, 2026-12-25): 0.47 to 1.65 deg over the twenty samples, over 1 deg at cold
sample 1 (1.650, on rail 15 from +4 deg: its tanks 889 against 904 fF), tt samples 7 (1.348), 5
(1.046) and 1 (1.011), every one on a rail. Cold sample 1's own error is small (+0.47 deg at the
tanks), but at cold a code moves less: 8.95 deg from code 0 to 15 on transistors against 9.84 at tt
(model_agree in the same run).

**Cause.** Two, both in the trim as designed, not in the model:
- Reach. From the pin codes 8/7, code1 spans 8 LSB down and 7 up, and one rail move takes code2 by
  4 (model/search.py, rtl/wq_ctrl.sv RAIL_STEP). In sample 7 at -5 deg injected (-9.2 deg in all)
  the search ends at codes 0/11 with -1.50 deg left; the model's solve gives -2.49 deg at 8/11 and
  +1.68 at 0/7 without the injected error, so a second move (or a larger one) would reach it. In
  samples 1 and 5 the far end at +5 deg ends at 15/3 with 0.3 to 1.07 deg left.
- The one-sided residue. Each search's result lies 0 to 1 LSB below its flip, so for an even
  ca + cb the midpoint is known to a whole LSB (0.6 to 0.7 deg): samples 2 and 10 leave 1.000 and
  1.018 deg with no rail.

**Fix.** Not built here. The half-LSB parity bit (stage 1's half slice on a pin, set when ca + cb
is even) halves the second; the reach needs a wider rail move or a second one, a change of the
controller and its benches. Row trim_model_mismatch stays on the pending list with these figures.
