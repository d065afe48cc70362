# The model's trim step is about a quarter larger than the transistors'

**Found since** (attempts 5 and 6 at the end): three causes, the pairs driven with the tanks' common
mode held (the uncoupled coil put it on 2f), the pairs measured at one amplitude, and the buffers' one
skew read at equal amplitudes. The "Cause" paragraph below is the record from before.

**Seen.** model_agree (the model against the quad deck on transistors, seven points a corner at
mid-band; `signoff sim signoff/welquad.toml model_agree`, tt with commit e7f12ff's bench, slow, fast and
cold with commit ebcce6b's, 2026-12-24) misses the 0.5 deg row at every corner: diff_deg 1.189 at tt,
1.494 slow, 1.187 fast, 1.694 cold. Errors at the outputs, transistors against model (deg):

| corner | code 0 | code 8 | code 15 | -3 deg injected | +3 deg injected | 2.400 GHz end | 2.4835 GHz end |
|---|---|---|---|---|---|---|---|
| tt | +3.59 / +4.54 | -0.45 / -0.57 | -3.80 / -4.99 | -3.81 / -3.57 | +2.97 / +2.43 | +1.12 / +0.21 | +1.26 / +0.14 |
| slow | +3.22 / +4.35 | -0.37 / -0.54 | -3.29 / -4.78 | -3.43 / -3.54 | +2.72 / +2.46 | +1.02 / +0.33 | +1.37 / +0.34 |
| fast | +3.68 / +4.67 | -0.50 / -0.60 | -3.98 / -5.14 | -4.00 / -3.60 | +3.06 / +2.40 | +1.26 / +0.14 | +1.20 / +0.01 |
| cold | +3.18 / +4.33 | -0.43 / -0.63 | -3.15 / -4.85 | -3.40 / -3.63 | +2.56 / +2.37 | +0.89 / +0.26 | +1.20 / +0.13 |

(band ends: codes 12 and 7, which the model's own search gives for +3 deg, with the +3 deg coil error.)

**What the runs show.**
- The trim step. From code 0 to 15 the tanks' error spans 7.95 deg on transistors at tt and 9.53 in
  the model (slow 7.70 against 9.13, fast 8.13 against 9.81, cold 7.51 against 9.17): the model's step
  is 18 to 22% too large. The band ends' misses follow from it: the model's search stops at code 12
  for +3 deg, where the transistors' would go on to 14 (top found 14 at every corner), so the
  transistors at code 12 still read about 1 deg.
- Not the amplitudes: the tanks' amplitudes at codes 0, 8 and 15 read 726/723, 781/784 and 820/832 mV
  on transistors at tt (I/Q) against the model's 760/765 mV at code 8: the stages stay within 1.5% of
  each other, so the pairs' describing functions, measured with both tanks at one amplitude, are used
  where they were measured.
- The coil error: the model's conversion moves the tanks 3.31 deg at tt where it meant 3.00 (+10%),
  3.51 at slow, 3.29 at fast, 4.13 at cold (+38%); at band 3 and 0.6 V tt had agreed within 1%
  (note "The model described its own copy of the core").
- The buffers: the outputs' error is smaller than the tanks' by 8% at tt and up to 28% at cold under
  the coil error (+3.60 at the tanks, +2.56 at the outputs), while the model adds one skew read at
  e = 0 with equal amplitudes.

**Cause.** Not found (four attempts below). The endpoints code 0 and 15 are measured directly (pairs' transients at those
codes), so the step's excess is in how the measured currents act in the solve, or in what the driven
measurement leaves out of the oscillator: the tanks' second harmonic and common-mode ripple (the
drive is four ideal sines around vdd), and the tanks' large-signal admittance (the AC gives the
varactors' small-signal C and loss). Next: drive the pairs' measurement with the tanks and coils in
place (the transient of the core at its own swing), and read the buffers' skew against amplitude.

**Attempts.**
1. The pairs' currents with slopes against the other tank's amplitude (the model's first cut, 2026-12-24):
   the coil-error move went to 3.66 deg at tt and 4.29 at cold against 2.83 and 4.02 on transistors;
   dropped.
2. The tanks driven inside the core's transient, for the varactors' large-signal capacitance (the same
   day): their bias nodes (21 kohm to 1.45 pF, vtune's 10 kohm to 20 pF) kept the drive's history, and
   the drive's start phase moved the error by 2 deg; back to the AC.
3. The pairs' measurement settled longer (10 periods a segment in place of 2, so that the bias lines
   and tail nodes settle after each change of amplitude and sense; a copy of commit ba0454e, `signoff
   sim signoff/welquad.toml model_trim --corner tt --samples 0`, 2026-12-24): the model's error from
   code 0 to 15 spans 9.40 deg (9.53 before), against 7.95 on transistors.
4. The pairs measured again at the model's own solved frequency (2.431 GHz) rather than at the tanks'
   resonance with the coil (2.331 GHz), whose capacitive parts the solve scales with frequency (the same
   copy and run): 9.49 deg. Neither is the cause.
In the plain picture of two stages with one tank admittance each (Seifi and Miar-Naimi, section 2,
equations 6 and 7, linearised about 90 deg), the error is the two Gm pairs' conductance difference over
twice the Gmc pair's: the tank's loss drops out, so the step's excess lies in the pairs' currents as
driven by ideal sines against those in the oscillator (whose tank nodes ride a common-mode ripple at
twice the frequency through the coils' halves). The row stays open (signoff/pending, model_agreement)
with diff_deg 1.69 deg at cold as its figure.

**Attempts after the third review** (design review, third review F1, F2, F5, F6).
5. The coil's halves coupled (k = 0.6, docs/notes/coil-common-mode.md), and the pairs measured with the
   tanks' common mode free and over unequal amplitudes (docs/notes/model-pairs-common-mode.md): the
   step's excess went (codes 0, 8 and 15 within 0.17 deg at the tanks at tt), but at +-3 deg injected
   the model then overshot the transistors by 0.3 deg at the tanks and 0.2 at the buffers: diff_deg
   0.515 at tt (`signoff sim signoff/welquad.toml model_agree --corner tt`, 2026-12-24).
6. The buffers' delay against each one's amplitude, read from fundamentals (model/buffers.py,
   docs/notes/model-buffers-amplitude.md): diff_deg 0.171 at tt and 0.468 at cold (the same command at
   tt and cold, pairs at 50 steps a period, 2026-12-24). The other corners and the final figures are
   those of the model_agreement row in the README.
