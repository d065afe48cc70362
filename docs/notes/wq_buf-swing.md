# wq_buf: 1.5 mA can't drive 0.55 V into 150 fF plus the mux at 2.44 GHz

**Seen.** With the plan's 1.5 mA tail (50 units), the buffer gave 0.58 V peak differential into
170 fF alone, but 0.47 V once the test mux (4 um + 8 um transmission gates) and the mixer hung on
its outputs (tt, 0.9 V tank swing, block deck in /tmp, ngspice). With 1.8 mA and 3 um + 6 um
gates it reached 0.56 V, and 0.54 V once the macro's 10 fF of output wire was added
(`signoff sim signoff/welquad.toml detsign --corner tt --samples 0`, buf_mv).

**Cause.** A CML stage switching I into R || C delivers at most about (4/pi) I / (w C) of
fundamental as R grows; at 2.44 GHz with about 240 fF a side (150 fF load, 10 fF wire, the mux's
junctions and the mixer behind them, the pair's own drains) that limit is 0.52 V at 1.5 mA.
Raising R further drops the output CM and drives the pair into triode at the gate peaks.

**Fix.** Tail of 64 units (1.92 mA) with 650 ohm loads, and smaller transmission gates (3 um +
6 um, which cost the mixer's LO nothing). Two buffers now take 4.6 mW against the plan's 3.6 mW;
the macro's power estimate rises by 1 mW, still under the 18 mW row.

**Later.** The tail is now 85 units (2.55 mA) with 430 ohm loads and the gate bias comes from the
opposite output, for the outputs' DC offset under mismatch (note "wq_buf: the buffers' mismatch
took quad_error over 3 deg at cold"): 6.1 mW for two buffers by the units; the macro's supply draw
at tt read 15.72 mW (`signoff sim signoff/welquad.toml power --corner tt`, 2026-12-23).
