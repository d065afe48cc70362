# The whole circuit's reading before the search had not settled at cold

**Seen.** In the clean-clone `.ci/run` of commit 5db9575 (2026-12-25), row function_corners got no
value at cold: benches/figures.py refused the top bench's reading before the search, whose two
windows (from 22 and 31 ns after the kick) read 3.154 and 3.087 deg, 0.067 apart against the 0.05
allowed. The error after the search had settled.

**Cause.** With wq_ind's halves coupled the tanks' common-mode network moved, and at cold, where the
swing is smallest, the phase between the stages still drifts 30 ns after the kick. The windows had
been placed on the uncoupled coil's settling.

**Fix.** benches/top.sp: start at 30.0 ns (was 21.7), so that test_en rises at the clock edge of
52.5 ns (was 44.2), and the readings before the search from 31 and 40 ns (8.3 ns more a run).
`signoff sim signoff/welquad.toml top --corner cold --samples 0` (2026-12-25): before 3.080 deg,
the windows 0.0057 deg apart; after the search 0.106 deg at codes 14/7.
