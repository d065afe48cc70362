# corequad read "not settled" at slow: one crossing pair a window at a 10 ps step

**Seen.** In the CI run of commit c8178ea the wq_core sign-off failed: 2 of corequad's 40 runs gave no
value, among them slow sample 6, "not settled, phase 0.074 then 0.134 deg" (the settled check allows
0.05 deg between its two windows). Row core_quad_error itself (at most 1 deg) was far from its limit.

**Cause.** The deck read each window's phase from two crossing pairs only (Q's rising crossing after
I's at the window's first and last cycle) at a 10 ps step, so a window's reading carried the linear
interpolation of two crossings between time points about 1/41 of a period apart. The circuit had
settled: a copy of the slow sample 6 deck (same seed and netlists), read in windows of 8 cycles every
4 ns, each the average of 8 crossing pairs, gave 90.0703 to 90.0746 deg from 18 to 82 ns, and the tank
swing 683.3 to 683.5 mV from 22 ns on (run by hand from the run folder of `signoff sim
signoff/wq_core.toml corequad --corner slow -j 6 --out build/t/cq6`, 2026-12-23, commit c8178ea). The
CI's second window (0.134 deg) lay 0.06 deg off the settled phase: the scatter of a single pair.

**Fix.** corequad reads as the quad bench does: each window is 20 cycles, and its phase the average of
Q's crossing after each of I's 20 rising crossings; benches/figures.py reads it with the quad bench's
reader (phase_reading, tank swings in place of output swings). The windows move from 26 and 44 ns to
24 and 34 ns, and the run from 66 to 44 ns: from the 10 mV kick the tanks' phase was within 0.004 deg of
its end value by 26 ns at cold (90.1125 deg at 26 ns, 90.1160 at 50; the same hand-run reading on a
copy of a cold corequad run folder, 2026-12-23) and by 18 ns at slow (above).

**The quad bench's windows too.** The same readings at the macro outputs (5 ps step, quad's run folders
of `signoff sim signoff/welquad.toml quad --corner tt|cold --samples 2`, sample 1, 2026-12-23, commit
c8178ea): at tt the phase was 90.043 deg at 20 ns, 90.022 at 32 and 90.008 at 56, the tank swing
settled from 16 ns; at cold 89.850 at 26 ns, 89.841 at 34 and 89.829 at 50. A first move of quad's windows
to 26 and 36 ns (run to 46 ns) failed at cold sample 8: "phase has not settled: 2.38165 then 2.4456"
(`signoff sim signoff/welquad.toml quad --corner cold -j 3`, 2026-12-23; the other nine settled, the tanks'
own reading in all ten within 0.01 ps between windows). The outputs settle later than the tanks: each
buffer's gate bias is fed back from its outputs through about 25 kohm and 200 to 218 fF, and sample 8's
output phase, read in 8-cycle windows every 4 ns, went 92.356 deg at 26 ns, 92.427 at 34, 92.460 at 42,
92.481 at 50 and 92.485 at 54 (a copy of that run folder, run to 66 ns). So quad reads two windows of 12
cycles from 40 and 48 ns and runs to 54 ns (was 20 cycles from 42 and 56 ns, run to 66 ns): on sample 8
the two would differ by about 0.02 deg. A 30 times larger kick (3 mA for 0.1 ns) did not settle the
outputs' phase sooner at tt (90.031 deg at 24 ns against 90.028), so the kick stays.

**Later.** The 0.06 deg that a single pair scattered was mostly the first crossing after the window's
start, which ngspice's meas extrapolates when it falls between the first two points after td (note "The
first crossing after td was extrapolated, and read as step noise"); every count now starts at the second
crossing after the window's start, and the 20-pair average stays.
