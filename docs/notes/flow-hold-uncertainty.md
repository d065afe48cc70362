# wq_ctrl flow: hold repair ran out of buffers under a setup-sized clock uncertainty

**Seen.** The first run of `flow/run.sh` (2026-12-24) stopped in the clock-tree step: the
repair after the tree found 62 endpoints with hold violations, worst -0.372 ns (at
`start_sync_q[1]`, fed straight from the synchroniser's first flop), inserted 102 hold
buffers (+32% area), was still at -0.218 ns, and ended with `[ERROR RSZ-0060] Max buffer
count reached`.

**Cause.** `flow/constraint.sdc` set `set_clock_uncertainty 0.5`, which OpenSTA applies to
hold as well as setup. Launch and capture of a hold check are the same clock edge, so the
tester clock's cycle-to-cycle jitter, which the 0.5 ns stands for, does not enter it; with
0.5 ns every flop-to-flop path shorter than the uncertainty plus the 5% derate's skew failed.
The RTL was not at fault.

**Fix.** Uncertainty 0.5 ns for setup only and 0.05 ns for hold (a skew margin on the built
tree, which the propagated clock already times). The flow then finished in 122 s on one
thread with no setup or hold miss; `signoff sim signoff/welquad.toml flow --corner tt`
(commit 2aab5bb) gave setup slack 18.95 ns, hold slack 0.103 ns (fast corner, one corner
loaded at a time) and 0 violations. The flow's own report with both corners loaded gives
18.95 and 0.100 ns.
