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

## Addendum: top took 941 s a corner on the extracted core

**Seen.** In the last CI run (8 runs at once) top's longest corner took 941 s and its four runs 3608 s,
against a target of 7 minutes a run; at cold here, among 12 to 17 other ngspice runs on the 8 cores,
876 s (789 CPU-s). The deck simulated about 465 ns at a 10 ps step, every step at the 10 ps limit
(101 points a ns).

**Cause.** Three parts of the time line waited longer than the circuit needs: the readings before the
search waited for start-up from a 10 mV kick (windows from 50 and 64 ns, test_en at 95 ns); each decision
took 40 ns, of which the comparator's clock cycle was 10 ns and the settle 30 ns; the readings after done
waited 20 and 34 ns. And the step: at cold the step control allows about 19 ps.

**Measured** (copies of the signoff run folders run with plain ngspice, cold unless said, 2026-12-23 and 24):
- *Start-up from a larger kick.* 2.5 mA for 0.1 ns into stage 1's tank alone (about 0.5 V peak differential
  on it, its settled swing at cold) with the old time line: the error at the outputs in 20-cycle windows
  read 1.836 deg from 24 ns, 1.831 from 34 ns, 1.828 to 1.832 from 40 to 82 ns; the swing 357.1 mV from 24 ns
  and 354.5 from 60 ns (0.7%). The old deck with the 10 mV kick read 1.831 deg from 50 and 64 ns.
- *After done.* The error at the outputs was within 0.005 deg of its final value in windows from 2.4 ns
  after done on (the found code 11 was the search's last trial; test_en falling moved nothing readable).
- *The detector's settle.* The preamplifier's output after the search's largest step (code 8 to 12, from
  31 mV) read 9.0, 3.4, -0.3, -2.6, -2.2 and -3.9 mV 10, 14, 18, 22, 25 and 30 ns after the step, with a ripple
  of about 1.5 mV at twice the LO; code 11 read +5.5 and -6.5 mV and code 12 -3.9 and +5.2 mV at 30 ns (Q
  straight and inverted): about 10.6 mV an LSB. At 20 ns code 12 would have been decided on noise; at 25 ns
  its sign is read with about 2 mV to spare, the ripple's size and 0.2 LSB.
- *The step.* 60 ns from the kick at cold: 114.5 CPU-s at 10 ps (6090 points), 89.7 at 15 ps, 69.8 at
  20 ps (3244 points); the error read 1.83 deg at 10 ps, 1.81 to 1.83 at 15 ps and 1.83 to 1.85 at 20 ps
  (windows every 2 ns from 24 to 50 ns), the frequency 2394.1, 2388.6 and 2382.5 MHz. At tt a 20 ps run
  takes a median step of 12.9 ps (the step control), at cold 18.7 ps.

**Change.** The kick is 2.5 mA (stage 1's tank alone, so neither mode is favoured); readings before from
24 and 38 ns; a 200 MHz bench clock with start at 36 ns, so that test_en rises at the edge of 47.5 ns; the
bench's controller waits SETTLE = 5 cycles (set in the cosimulation wrapper; wq_ctrl's default is
unchanged): 25 ns from a trial's code to the comparator's clock edge, 30 ns a decision, 240 ns for 8;
readings after done from 14 and 28 ns, the run ending 38 ns after done; a 20 ps step. About 325 ns in
all. The settled checks (0.05 deg, 2%) and every limit are as before.

**Runs** (`signoff sim signoff/welquad.toml top --corner C --samples 0`, unless said; times under the
load above, so CPU seconds compare better than wall; 2026-12-23 and 24):

| corner | deck | err before (8, 7) | err after | codes | search | wall / CPU | time points |
|---|---|---|---|---|---|---|---|
| cold | commit c8178ea (old) | 1.831 deg | 0.534 deg | 11, 7 | 319.9 ns | 876 / 789 s | 46 543 |
| tt | commit c8178ea (old); its cold run folder set to tt, plain ngspice | 1.819 deg | 0.397 deg | 11, 7 | 319.9 ns | 978 / 930 s | 46 552 |
| slow | commit c8178ea (old); its cold run folder set to slow, plain ngspice | 1.689 deg | 0.463 deg | 11, 7 | 319.9 ns | 817 / 812 s | 46 543 |
| fast | commit c8178ea (old); its cold run folder set to fast, plain ngspice | 1.812 deg | 0.254 deg | 11, 7 | 319.9 ns | 845 / 839 s | 46 582 |
| cold | this commit's time line at a 10 ps step | 1.828 deg | 0.506 deg | 11, 7 | 239.9 ns | 569 / 559 s | 33 428 |
| tt | this commit's time line at a 10 ps step | 1.826 deg | 0.412 deg | 11, 7 | 239.9 ns | 732 / 691 s | 33 436 |
| cold | this commit's deck (20 ps) | 1.839 deg | 0.538 deg | 11, 7 | 239.9 ns | 410 / 408 s | 18 033 |
| tt | this commit's deck (20 ps) | 1.794 deg | 0.417 deg | 11, 7 | 239.9 ns | 633 / 630 s | 25 491 |
| slow | this commit's deck (20 ps) | 1.708 deg | 0.472 deg | 11, 7 | 239.9 ns | 646 / 604 s | 23 777 |
| fast | this commit's deck (20 ps) | 1.789 deg | 0.238 deg | 11, 7 | 239.9 ns | 685 / 683 s | 27 967 |

Every reading settled (the largest move between windows 0.028 deg, tt before at 20 ps). At cold the
decisions at 25 ns were those of the old deck at 30 ns (code 12 read -2.2 and +2.8 mV at the comparator's
edge). At cold the figure after read 0.534 deg with the old deck, 0.506 with the new time line at 10 ps
and 0.538 at 20 ps, at the same codes: the old deck's second window computed from its written wave
outside ngspice (crossings interpolated linearly) reads 0.511 deg, so 0.02 deg of the old figure is the
deck's own measure (cause not found), and the 20 ps step reads about 0.03 deg above 10 ps.

**CI.** Against the old deck the CPU time is 0.52 at cold (0.48 for the same deck run as a copy of the
folder under the old run's load), 0.68 at tt, 0.74 at slow and 0.81 at fast; the time points 0.39, 0.55, 0.51 and 0.60 (a
point costs more CPU at the larger step). At tt, slow and fast the 20 ps limit is not what sets the
step (median 12.9, 13.9 and 11.8 ps; cold 18.7 ps), and fast is the longest run here (683 CPU-s).
Scaled from the last CI run (four corners, 3608 s, the longest 941 s), the longest run would take
about 11 to 13 minutes (fast): the 7-minute target is not reached. What sets the step at tt and fast was not
found: at fast `.option trtol=25` (the truncation-error tolerance, default 7) and `.option itl4=40`
(default 10) each took the same 5064 points over the first 60 ns as the deck, and with the bench clock
stopped 4929 (copies of the fast run folder, 128 to 143 CPU-s). Not run: a whole CI run.

**The clock, once more.** The 200 MHz clock needed SETTLE = 5 set in the cosimulation wrapper, which the
controller's cosimulation case (the deck that shows the bridges and the bit order with a stand-in
comparator) shares: its hand-worked start-to-done counts assume wq_ctrl's default SETTLE = 3. The bench
clock is now 120 MHz with that default, the same 25 ns from a trial's code to the comparator's edge, 33.3
ns a decision and 267 ns for 8; start at 30 ns, so that test_en rises at the edge of 52.5 ns; the wrapper
is as before. Runs (`signoff sim signoff/welquad.toml top --samples 0 -j 4`, four corners at once beside
other work, 2026-12-24; wall times):

| corner | err before (8, 7) | err after | codes | search | moved before / after | wall |
|---|---|---|---|---|---|---|
| cold | 1.850 deg | 0.536 deg | 11, 7 | 266.6 ns | 0.012 / 0.009 deg | 7.6 min |
| tt | 1.817 deg | 0.413 deg | 11, 7 | 266.6 ns | -0.009 / -0.018 deg | 12.1 min |
| slow | 1.707 deg | 0.471 deg | 11, 7 | 266.6 ns | -0.020 / 0.005 deg | 12.0 min |
| fast | before the search not settled: 1.806 then 1.877 deg (the check allows 0.05) | | 11, 7 | 266.6 ns | | 17 min |

At fast the outputs' crossings at the 20 ps step moved 0.071 deg between the two windows before the
search (the 200 MHz run above had read them within 0.05 there): step noise, as the quad bench's outputs
showed at 10 ps (docs/notes/sim-step-phase.md). The step is back to 10 ps, which the old deck ran at every
corner and the new time line at tt and cold (table above: 1.826 and 1.828 deg before, settled); about
360 ns a run. At 10 ps, fast: before 1.823 deg (moved 0.030 between windows), after 0.254 deg, codes 11
and 7, search 266.6 ns, 17.6 minutes beside a whole `.ci/run` (`signoff sim signoff/welquad.toml top
--corner fast --samples 0 -j 1`, 2026-12-24). The 7-minute target is not reached (pending `ci_budget`).

## Addendum: the step and the windows again

With the reading's first crossing fixed (docs/notes/meas-first-crossing.md), a larger step was tried on
the top deck at tt for 120 ns (copies of the run folder, plain ngspice, one thread, six runs on the
machine, 2026-12-24): 10 ps took 228 s (12 230 points, none rejected), 13 ps 224 s (10 595, 868
rejected), 16 ps 231 s (11 877, 2674 rejected), 20 ps 238 s (12 448, 3246 rejected): the step control holds
the step near 12 ps, so the step stays 10 ps. At 20 ps the four corners' whole runs took longer than at
10 ps (tt, slow and fast past 9 minutes). The windows moved instead: before from 22 and 31 ns (start at
21.7 ns, test_en at 44.2 ns), after from 8 and 17 ns after done, the run ending 27 ns after done: about
340 ns in all (was 360). The four corners read settled (moved before -0.040 to -0.006 deg, after -0.009
to 0.031 deg; `signoff sim signoff/welquad.toml top --samples 0 -j 4`, 2026-12-24, 12 minutes a run with
eight to twelve runs on the eight cores).
