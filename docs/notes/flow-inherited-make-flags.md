# The controller's flow failed under make test

**Seen.** In `.ci/run` on a clean clone (commit 815682c, 2026-12-24) the bench flow exited 1 before
synthesis: the stock flow's make said "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc". The same script alone (`signoff sim signoff/welquad.toml flow`, `make flow`)
ran through in 90 s.

**Cause.** `make test` runs the sign-off from `make -j2`; signoff runs flow/run.sh, and the calling
make's MAKEFLAGS (its jobserver and -j) reached the stock flow's own make, which then ran its
floorplan targets in an order its rules do not allow. `make -j2 flow` repeated the failure by hand.

**Fix.** flow/run.sh starts the stock flow with MAKEFLAGS, MFLAGS, MAKEOVERRIDES and MAKELEVEL unset.
`make -j2 --no-print-directory flow` then ran through: setup slack 18.954 ns, hold slack 0.103 ns,
0 violations, 91 s (2026-12-24).
