# The first crossing after td was extrapolated, and read as step noise

**Seen.** Three readings failed or were held back as "step noise": quad at a 10 ps step read its two
windows 0.08 deg apart at fast, sample 3 (note "The phase benches' 5 ps step was more than their figure
needs"), so quad went back to 5 ps; corequad's slow sample 6 read 0.074 then 0.134 deg (note "corequad
read 'not settled' at slow"); top at 20 ps read 1.806 then 1.877 deg before the search at fast (note "top
took 1126 s a corner", addendum), so top stayed at 10 ps. Each time the tanks' own reading, or a reading
of the same run by other windows, had settled.

**Cause.** ngspice's `meas tran X when v=0 rise=k td=T` (com_measure_when in src/frontend/com_measure2.c
of ngspice 45, read for this note) skips the points before T without keeping them as the previous point.
The first point at or after T only becomes the previous point; a rising crossing between the first and
the second point after T is counted at the second point, and its time is computed one point later from
the second and third points, both past the crossing: an extrapolation, not an interpolation. A crossing
between the last point before T and the first after it is not seen at all (the count then starts one
period later, which does no harm where crossings are read in pairs). Every bench counted its crossings
from rise=1 after a fixed time, so the first crossing of a window was off whenever it fell within two
steps of the window's start: 2 of 41 points of a period at 10 ps, 2 of 20 at 20 ps.

**Measured.** Quad's deck at fast, sample 3 and sample 7 (copies of the run folders of the clean-clone
.ci/run of commit b8093c9, 2026-12-24), run at 10 ps to 57 ns with 20-cycle windows from 40 and 48 ns,
and the same saved points read again in Python with linear interpolation between the two points that
straddle each crossing: at sample 7 the window from 40 ns began with a crossing at 40.003 ns; the deck
read dq = 96.570 ps over a span of 7666.77 ps, the Python reading 96.481 ps over 7664.98 ps (0.06 deg
apart), and the window from 48 ns read 96.483 ps in both. Cubic interpolation through four points moved
no window by more than 0.005 deg against the linear one. Read crossing by crossing, the error at the
outputs at 10 ps repeats a three-crossing pattern of about +-0.07 deg at fast sample 7 (the beat of its
383 ps period with the 10 ps step), and 8-cycle windows every 2 ns from 20 to 48 ns read 0.609 to 0.650
deg there; 20 crossings average the pattern out.

**Fix.** Every count starts at the second rising crossing after a window's start (quad, corequad, top,
tune, swing, startup, pnoise): rise=k+1 in place of rise=k, so no counted crossing lies within a period
of td. Q's crossing after I's keeps td at I's crossing (Q crosses about a quarter period later).

**What it allowed.** With the reading fixed, the step was measured again on quad's deck (the same eight
run folders, Python reading of the saved points, windows of 20 cycles from 38 and 47 ns;
the 5 ps figure is that run's own, windows of 12 cycles from 48 ns, 2026-12-24):

| sample | 5 ps (CI run, from 48 ns) | 10 ps: 38 / 47 ns | 10 ps less 5 ps | 20 ps: 38 / 47 ns | 20 ps less 5 ps | f at 5 / 10 / 20 ps (MHz) |
|---|---|---|---|---|---|---|
| tt s1 | 0.013 | 0.017 / 0.014 | +0.001 | 0.017 / 0.015 | +0.002 | 2479.4 / 2476.2 / 2463.9 |
| tt s5 | -0.420 | -0.416 / -0.421 | -0.002 | not run |  | 2479.1 / 2475.9 / - |
| slow s2 | 0.910 | 0.895 / 0.908 | -0.002 | not run |  | 2370.1 / 2367.1 / - |
| slow s6 | -0.351 | -0.345 / -0.353 | -0.001 | not run |  | 2371.2 / 2368.1 / - |
| fast s3 | 0.176 | 0.176 / 0.175 | -0.000 | 0.167 / 0.161 | -0.015 | 2599.3 / 2595.7 / 2582.1 |
| fast s7 | 0.628 | 0.632 / 0.624 | -0.004 | 0.593 / 0.616 | -0.012 | 2610.2 / 2609.3 / 2610.1 |
| cold s4 | 1.020 | 1.011 / 1.017 | -0.002 | not run |  | 2381.0 / 2377.7 / - |
| cold s8 | 2.478 | 2.457 / 2.481 | +0.003 | 2.461 / 2.494 | +0.016 | 2371.8 / 2368.5 / 2355.6 |

quad now runs at 10 ps (within 0.004 deg of 5 ps; 57 ns a run, 0.6 of the 5 ps run's time), with 20-cycle
windows from 38 and 47 ns. At 20 ps the readings stay within 0.02 deg (the frequency reads 0.5% low),
but top's whole deck gained nothing from a longer step (its step control holds the step near 12 ps;
note "top took 1126 s a corner", addendum), so top stays at 10 ps. tune and swing's points stay at 5 ps:
their figure is a frequency. A larger kick
(2.5 mA into stage 1's tank) was tried on the same eight samples: it excites a relaxation of amplitude
and phase between the stages with about a 4 ns period that was still +-0.05 deg at 30 ns at fast, and
the outputs still follow the buffers' offset loop (cold sample 8: 2.17 deg at 12 ns, 2.44 at 30, 2.48
at 48), so quad keeps its 10 mV kick and its windows after 38 ns.

**Check.** quad at 10 ps with the 20-cycle windows, all 40 runs (`signoff sim signoff/welquad.toml quad
-j 7`, 2026-12-24, 5.8 minutes, 2295 CPU-s): every record settled (windows at most 0.024 deg apart,
cold), quad_error worst 2.482 deg at cold, sample 8 (2.478 at 5 ps in the CI run of commit b8093c9).
