# top took 1126 s a corner

**Seen.** The whole-circuit bench took 1126 s at its longest corner: about 300 PSP devices at a
10 ps step over 1.4 us of search (25 MHz clock, 4 clocks a decision) (design review of the first
circuit, finding D7).

**Cause.** The time of a run follows the simulated time (about 0.6 to 0.8 s per ns at a 10 ps step,
one thread); the search's length was set by the tester's 25 MHz clock, which leaves 120 ns for each
trial to settle where about 30 ns is needed.

**What settles in a trial.** A step of stage 1's trim from 8 to 12 (kit buffer on the pin, tt and
cold, 5 ps step, phase read in 4-cycle windows, experiment variant of the quad deck, 2026-12-23):
the phase at the outputs came within 0.03 deg of its final value 12 to 14 ns after the step (tt
0.37 deg final, cold 0.54); the amplitude within 2% after about 14 ns. The detector's filter (pole 25
to 40 MHz, time constant 4 to 6.4 ns) takes 5 to 7 time constants of 30 ns.

**Fix.** The bench's clock is 100 MHz with wq_ctrl's default SETTLE = 3 (30 ns from a code or inv
change to the comparator's clock edge, a decision every 40 ns; the production part is unchanged):
8 decisions take 320 ns. Reset is held from time zero; start at 46 ns puts test_en's rise at 75 ns,
after the readings before the search (30 to 53 ns); the run stops 44 ns after done. The step stays
10 ps. top took 261 s at tt (codes 12 and 7) and 287 s at cold (codes 13 and 7)
(`signoff sim signoff/welquad.toml top --corner tt|cold --samples 0`, the deck of commit a1fd0ab,
2026-12-23). A search that repeats after a
rail takes up to 82 clocks (about 0.9 us, about 10 minutes); the bench's time-out is 15 minutes.
Slow and fast were not run.
