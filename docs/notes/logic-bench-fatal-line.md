# logic bench: a failing bench's $fatal line voided the run instead of failing the row

**Seen.** With the planted fault `tests/faults/ctrl_inverted_sense.patch` applied to a copy of
the project, `signoff sim signoff/welquad.toml logic --corner tt` reported rows logic_bench and
logic_reset as "not measured: the command of bench logic printed: FATAL: ...", not as missed.
A voided run is a crash, which a [[fault]] entry does not count as a catch.

**Cause.** `tests/logic/run.sh` passed on each Icarus bench's printout, and a failing bench
ends with `$fatal`, whose `FATAL:` line sign-off takes for a failed simulation.

**Fix.** `run.sh figures` (the bench's command) prints each bench's lines but its figure and
its `$fatal` message, then the totals `failures = N` and `unknown_outputs = N`, and exits 0
once every bench ran and its figure agrees with its exit status (0 with a pass, over 0 with a
failure); a bench that prints no figure, or a figure at odds with its exit status, still
exits non-zero. On the patched copy the row logic_bench is then missed with 1085 failures
(188 of the hand-written cases, 897 of the vector cases) and logic_reset is met; on the
project both are met with 0.
