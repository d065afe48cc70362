# The production test ran at 2.49 GHz, not at mid-band

**Seen.** top ran the production test at band 3 and vtune 0.6 V, 2.48 GHz at tt (quad read 2472 to
2485 MHz there over its samples), where its comment said mid-band; the trim holds best near the
frequency at which it was found (design review D9), and the radio's channels run from 2.400 to
2.4835 GHz. At slow the same pins gave 2.37 GHz and at fast 2.60 GHz: the test did not even run inside
the band at those corners.

**Cause.** One fixed band code and vtune for every corner. The band code that reaches a frequency moves
by up to four codes between the corners (tune records of the clean-clone run of commit 35a9629:
2.44 GHz lies in band 3 at tt, band 1 at slow and cold, band 5 at fast), and the tuning curve is
strongly bent: 70 to 120 MHz from 0.2 to 0.6 V, and -13 to +7 MHz from 0.6 to 1.0 V (the datasheet's
tuning curves), so 0.6 V sits near each code's top.

**Fix.** benches/channels.py (bench channels in benches/model.toml, `make channels`) finds, at each
corner, the band code and vtune of 2.400, 2.440 and 2.4835 GHz at the middle trim codes: the band code
whose range holds the target furthest inside it, then vtune by regula falsi to within 2 MHz, every
point a transistor reading of the quad deck (10 ps step; about 12 points a corner, a minute each).
benches/channels_gen.py writes benches/channels.csv (read by the model) and benches/channels.inc (read
by top and quad; a .control section tells the corner by supply and temperature, as benches/inject.inc
does, since a .param expression sees no temperature: "Undefined parameter [temper]"). The model's
production point (model/core.py, production_point) and its coil-error conversion (make inject) follow.

| corner | 2.400 GHz | 2.440 GHz (production test) | 2.4835 GHz |
|---|---|---|---|
| tt | band 4, 0.4345 V, 2401.1 MHz | band 3, 0.3996 V, 2440.7 | band 2, 0.3707 V, 2483.8 |
| slow | band 2, 0.5005 V, 2401.0 | band 1, 0.4469 V, 2440.3 | band 0, 0.4028 V, 2483.6 |
| fast | band 6, 0.3005 V, 2400.2 | band 5, 0.2873 V, 2440.1 | band 4, 0.2773 V, 2483.6 |
| cold | band 2, 0.3623 V, 2400.9 | band 1, 0.3242 V, 2441.2 | band 0, 0.2921 V, 2483.8 |

(signoff sim with the channels bench at each corner, 2026-12-24, the drawn core of commit 35a9629.)

**Runs at mid-band** (signoff sim, 2026-12-24, commit e7f12ff's decks):
- quad without mismatch: 0.134 deg at tt (2440.7 MHz), 0.125 slow, 0.134 fast, 0.118 cold; with its
  40 samples quad_error's worst is 2.003 deg at cold sample 8 (2.482 at band 3 and 0.6 V), every
  record settled (windows at most 0.042 deg apart).
- top with the model's coil error for +3 deg at each corner's mid-band (benches/inject.inc): before
  the search 2.995 deg at tt, 2.730 slow, 3.083 fast, 2.573 cold; after it 0.405, 0.506, 0.358 and
  0.364 deg, codes 14 and 7 at every corner, sat 0, every reading settled.
- the trim across the band on transistors, tt, codes 11 and 7 with the old coil error (-2.66%):
  0.712 deg on band 4 at 0.4345 V, 0.797 on band 3 at 0.3996 V, 0.812 on band 2 at 0.3707 V (`signoff
  sim ... quad --at band=B --at vt=V --at c1=11 --at c2=7 --at dli=-0.026631`): with each channel on
  its own band code and vtune, the error drifts by about 0.1 deg from mid-band to either end, where
  band 3 alone, tuned from 0.2 to 1.0 V, had moved it from 0.5 to over 1.2 deg (design review D9).
