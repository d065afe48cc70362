# The buffers turn the tanks' amplitude difference into phase

**Seen.** With the coupled coil the model met the transistors at codes 0, 8 and 15, but missed the
injected points and the band's ends by 1.13 to 1.22 deg at tt (design review, third review F5).
Under a coil error of about 3% the tanks' amplitudes differ by 12 to 17%, and the output buffers,
whose delay falls as their input swing grows, add a phase between I and Q that the tanks do not
have: on transistors, at -3 and +3 deg injected, the outputs read -0.61 and +0.60 deg beyond the
tanks (model_agree at tt, 2026-12-24, quad deck at the tanks and the outputs). The model added one
skew, read by the detector's deck with both buffers at one amplitude (about 0 deg).

**Fix.** model/buffers.py: both wq_buf with the macro's load (160 fF an output and the detector
path), driven by sines on a grid of each buffer's amplitude (0.4 to 1.2 V) and the other's (0.75 to
1.33 times), in the normal and the test mode, and at equal amplitudes at 0.95 and 1.05 times the
frequency. The model's error at the outputs is the tanks' error plus d_Q(A_2) - d_I(A_1) at the
solve's amplitudes and frequency (Detector.out_deg); what the detector sees follows the test mode's
table against the equal amplitudes at which its gain and offset were read (Detector.seen_deg).

**Failure on the way: crossings against fundamentals.** The first table read each buffer's delay
from rising zero crossings, as the quad bench reads the outputs. At the transistors' own tank
amplitudes (740 and 849 mV at -3 deg, 830 and 728 at +3, tt) that table gave -0.72 and +0.69 deg
against the transistors' -0.61 and +0.60; the fundamentals' delay gave -0.41 and +0.39. Neither
alone. The tanks' third harmonic settles it: the pairs' transient (model/pairs.py, tt, code 0, a =
0.7 V) gives a third-harmonic current of 0.32 of the fundamental, and through the tank's admittance
at 3f (about j 38 mS) it moves a tank's rising crossing by -0.10 deg at equal amplitudes, and by
+0.05 and -0.27 deg for I and Q at A_1 / A_2 = 1.22 (+0.24 and -0.46 at 1.5): the quad bench's
reading at the tanks carries about -0.2 deg of crossing shift at +3 deg injected, +0.22 at -3 deg.
The buffer's output pole filters that harmonic, so the output's crossing follows the fundamental:
tank fundamental + the fundamentals' delay difference gives the outputs' reading less the tanks'
crossing reading as 0.39 + 0.21 = 0.60 deg at +3 deg (transistors 0.600) and -0.41 - 0.22 = -0.63 at
-3 deg (transistors -0.613). *Fix:* the table reads fundamentals. The model's own tank column is the
fundamental, so it stays about 0.2 to 0.3 deg from the transistors' crossing reading at the tanks
under a coil error; the outputs are what the row compares.

**Failure on the way: settling.** Segments of 12 ns left the readings moving 0.055 to 0.082 deg over
4 periods (model_agree at cold and model_trim at tt, 2026-12-24), past the deck's 0.05 deg check; 25 ns
passed at the four corners, but in the clean-clone run of commit 5d24a78 one tt mismatch sample moved
0.062 deg right after the step to 1.2 V. *Fix:* 40 ns after each amplitude step, 25 ns after a change
of the other buffer's amplitude.

**Result.** model_agree diff_deg 0.171 tt, 0.127 slow, 0.339 fast, 0.436 cold (docs/review.md, F1 and
F5; docs/notes/model-agreement.md, attempt 6).
