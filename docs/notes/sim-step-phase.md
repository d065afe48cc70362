# The phase benches' 5 ps step was more than their figure needs

**Seen.** The quad bench took 306 s a run at tt on the extracted core (105 s on the schematic core),
and the whole sign-off ran past its CI time; quad and corequad are 84 of its runs.

**Measured.** The quad bench's deck at tt, nominal (no mismatch), schematic core, run with ngspice
45 at 5, 8 and 10 ps maximum step (copies of the run folder of
`signoff sim signoff/welquad.toml quad --corner tt --samples 0 --schematic`, commit 0c93d1a,
2026-12-23), later window:

| step | Q after I (ps) | 20 periods (ns) | lag (deg) | out_i (mV) | CPU (s, relative) |
|---|---|---|---|---|---|
| 5 ps | 100.726 | 8.03033 | 90.310 | 462.68 | 1.00 |
| 8 ps | 100.801 | 8.03623 | 90.310 | 462.89 | 0.65 |
| 10 ps | 100.864 | 8.04162 | 90.309 | 463.10 | 0.62 |

The phase lag agrees within 0.001 deg and the swing within 0.1%; the frequency reads 0.14% lower at
10 ps (the trapezoidal rule's phase error per step, which both outputs share). Above 8 ps the step
control, not the maximum step, sets the points, so 10 ps gains little more.

**Fix.** corequad, which reads the phase at the tanks, runs at a 10 ps step. quad went to 10 ps too and
came back to 5 ps: at the fast corner under mismatch (sample 3, commit e1699cb, 2026-12-23) its two windows
at the outputs read 96.497 and 96.582 ps of Q after I (0.08 deg apart; the settled check allows 0.05) while
the tanks read 96.570 and 96.572 ps, and the same run continued to 130 ns read the outputs' lag within
0.02 deg from 20 to 90 ns: the buffered outputs' crossings carry more step noise than the tanks' at 10 ps. Benches whose
figure is a frequency (tune, swing's search for 2.400 GHz) stay at 5 ps; stress (a peak over a
cycle, where a coarser step under-reads the crest) stays at 5 ps.

**Later.** The fast sample 3 failure at 10 ps was not the outputs' step noise: the deck's first crossing of
a window was extrapolated by ngspice's meas (note "The first crossing after td was extrapolated, and read as
step noise"). With every count from the second crossing after a window's start, quad reads within 0.004 deg
of 5 ps at 10 ps on eight samples at the four corners, and runs at 10 ps.
