# The planted half-width MSB stopped model_trim before its trim law was judged

**Seen.** In the clean-clone `.ci/run` of commit 1ea4418 (2026-12-24) the fault trim_msb_half was not
caught: row trim_dnl got no value at cold, because the command of bench model_trim exited with 1
(`model_trim: FAILED: buffers: amplitude 0.397 V outside the simulated 0.4..1.2 V`). Reproduced on a
patched copy (`signoff sim signoff/welquad.toml model_trim --corner cold --samples 0`, 2026-12-25):
trim DC gave 7.134 LSB, the steady state at codes 8/7 0.503 and 0.497 V, and the buffers' table,
which began at 0.4 V, could not be read at a stage that the half-width slice leaves at 0.397 V.

**Cause.** Two. The buffers' amplitude grid had no room below the tanks' lowest healthy amplitude
(0.43 V over corners and crossings), so a weak stage ended the model instead of being modelled. And
the row trim_dnl read its figure from the end of model_trim, after some 600 CPU-s of transients that
have nothing to do with a DC step error: any later failure took the row's value with it.

**Fix.** model/buffers.py steps its amplitudes by the grid's ratio from 0.28 V (0.28 to 1.18 V, six
points; docs/notes/model-run-time.md). The trim law at DC is its own bench, benches/trimdc.py (a few
CPU-seconds a corner), and row trim_dnl reads `trimdc.dnl_lsb`; model_trim prints the law as a
comment. On the patched copy (`signoff sim signoff/welquad.toml trimdc`, 2026-12-25): trim_dnl 6.55 LSB
at tt, 6.47 at slow, 6.71 at fast and 7.13 at cold against 0.5; 0.041 and 0.097 LSB without the fault
at tt and cold.
