# tune and swing over their share of the CI time

**Seen.** In the last whole sign-off (106 minutes against the 50 planned, design review D7) tune's
longest run took 2336 s and swing's one run 2798 s, the longest single run of the sign-off. A run's
time follows what it simulates: tune 16 points of 39 ns at a 5 ps step, each started by a 10 mV kick
into stage 1's tank and read in two windows of 15 periods from 20 and 30 ns; swing about 30 searching
runs of 22 ns and 6 points of 45 ns, all at 5 ps.

**What settles, and when.** Single points in copies of the run folders of
`signoff sim signoff/welquad.toml tune --corner fast|cold --samples 0` (deck of commit c8178ea,
2026-12-23; the slow corner's header written the same way), the kick changed, the waveforms read in
windows every nanosecond, 5 ps step unless said:

- The varactors' channel node vt. As the swing comes up the varactors pump it up by 13 to 22 mV, and
  it relaxes into the vtune pin (held by 20 pF, docs/notes/tune-settling.md) in about 10 ns. At fast,
  band 0, vtune 0.2 V, after a 3 mA kick: vt 208.6, 203.9 and 202.7 mV and the frequency 2691.15,
  2690.01 and 2689.58 MHz in windows of 15 periods from 10, 20 and 30 ns; the 10 mV kick of the deck
  read 2690.13 and 2689.62 from 20 and 30 ns. At fast the oscillator starts within a few ns from
  10 mV, so a larger kick gains about 1 ns there.
- The swing's overshoot after start-up: at cold, band 0, vtune 0.2 V the tank swing reaches 598 to
  630 mV within 4 to 8 ns and falls to 591 at 10 ns and 573 at 20 (10 mV, 1 mA and 2 mA kicks alike;
  from 10 mV it comes up by 5 ns, not the 20 ns supposed).
- The two modes. A kick into one tank excites both modes alike; the small-signal growth that follows
  is what makes the wanted one (Q lagging) win. At fast, band 0, vtune 1.0 V, where the two are
  closest: from the 10 mV kick Q's lag in 8-period windows still swings 86 to 96 deg at 10 to 22 ns;
  from 0.5 and 1 mA kicks (about 40 and 80 mV) it swings 64 to 116 deg up to 18 ns and the swing is
  still falling (908 to 825 mV, tank); from 3 mA (about 0.25 V) the oscillator came up with Q
  leading at 2497 MHz (lag 269.9 deg; the tune deck at fast with that kick, stopped after five
  points, 2026-12-23), where the 10 mV kick reads 2783.6 MHz with Q lagging. At cold, band 7,
  vtune 1.0 V the lag swings 141/48 deg at 1 to 2 ns and 91.4/89.0 at 14 to 15 ns after kicks of 0.5
  to 2 mA, and within +-1 deg from 11 ns after 10 mV. A large kick into stage 1 alone therefore does not leave the modes to themselves: it is not
  used in tune, whose row tune_sequence reads which mode wins.
- Window length. At fast, band 0, vtune 1.0 V, the phase ripple of that point reads in the
  frequency of 10 and 12-period windows as 2780.5 to 2785.8 MHz between windows opened 0.5 ns apart,
  and in 8 and 15-period windows as 2782.3 to 2784.0 and 2782.8 to 2783.6 MHz.
- The step. At slow, band 1, vtune 0.3 V, stage 1 at code 0 (a swing point), a 10 ps step read the
  frequency 0.133% lower than 5 ps (3.21 MHz at 2409 MHz) in every window from 4 to 19 ns, to 0.01
  MHz, and ran the 32 ns in 40 s against 102 s. The tank swing there read 670 mV from 13 ns and 668
  from 27 ns after a 2 mA kick.

**Change.**
- tune: the 10 mV kick stays. Two back-to-back windows of 8 periods, the first from 15 ns; 24 ns a
  point (was 39); the 5 ps step stays (a 10 ps step's 3 MHz low reading would bias the margins). The
  window from 9 ns that the deck printed beside the settled ones is dropped (it lay inside the first
  15 ns). The settled checks (1 MHz, 2%) are unchanged. From the single points above, windows from 15
  ns read 0.47 MHz and 0.7% apart at fast band 0 1.0 V, 0.42 MHz and 1.3% at cold band 0 0.2 V, 0.27
  MHz and 1.35% at cold band 7 1.0 V.
- swing: a kick of 3 mA for 0.15 ns (about 0.25 V) into stage 1's tank; the searching runs step 10
  ps, run 15 ns and read 10 periods from 9 ns (was 12 from 16 ns of 22 at 5 ps), their reading scaled
  back by the step's 0.133%; each point runs 24 ns at 5 ps (was 45) and reads both swings in two
  back-to-back windows of 10 periods from 14 ns (was 15 periods from 26 and 38 ns). The search (2402
  MHz within 2 MHz), the 2% check and the band check (2.397 to 2.4835 GHz) are unchanged. swing has
  no mode check and runs at slow alone; there each of its points came up at the band code, vtune and
  swing that the 10 mV kick gives (table below), so in the wanted mode.

**Before and after** (`signoff sim signoff/welquad.toml BENCH --corner CORNER --samples 0 -j 1`,
2026-12-23; before: the decks of commit c8178ea. Times are wall clock with 2 to 10 other ngspice runs
on the machine's 8 cores, so they compare only roughly):

tune at fast: reach_2400_mhz 29.59 before, 28.81 after; reach_2483_mhz 24.84, 23.94; f_min_mhz
2330.34, 2331.08; f_max_mhz 2783.62, 2783.28; q_leads 0 and 0; every point settled in both. Wall time
36.1 minutes before, 20.0 after. Per point (MHz and mV at the outputs; the later window):

| band | vtune | f before | f after | after - before | out before | out after | windows apart after (MHz, %) | lag after |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.2 | 2689.62 | 2690.45 | +0.83 | 470.0 | 474.1 | +0.40, +0.43 | 90.13 |
| 0 | 1.0 | 2783.62 | 2783.28 | -0.34 | 396.4 | 403.3 | +0.16, +0.71 | 92.78 |
| 1 | 0.2 | 2623.40 | 2624.57 | +1.17 | 460.3 | 464.5 | +0.59, +0.46 | 90.13 |
| 1 | 1.0 | 2717.42 | 2717.60 | +0.18 | 407.7 | 412.5 | +0.01, +0.65 | 88.90 |
| 2 | 0.2 | 2562.38 | 2563.47 | +1.09 | 459.0 | 463.2 | +0.54, +0.49 | 90.15 |
| 2 | 1.0 | 2657.04 | 2657.03 | -0.01 | 417.9 | 422.3 | -0.02, +0.60 | 89.70 |
| 3 | 0.2 | 2508.70 | 2509.67 | +0.97 | 460.8 | 464.5 | +0.50, +0.50 | 90.16 |
| 3 | 1.0 | 2601.44 | 2601.32 | -0.12 | 426.3 | 431.4 | -0.08, +0.71 | 90.59 |
| 4 | 0.2 | 2458.66 | 2459.56 | +0.90 | 463.1 | 466.9 | +0.51, +0.47 | 90.15 |
| 4 | 1.0 | 2549.84 | 2549.72 | -0.12 | 434.2 | 438.8 | -0.12, +0.66 | 90.50 |
| 5 | 0.2 | 2413.25 | 2414.13 | +0.88 | 465.4 | 469.1 | +0.48, +0.45 | 90.11 |
| 5 | 1.0 | 2501.40 | 2501.30 | -0.10 | 440.3 | 444.3 | -0.10, +0.62 | 90.36 |
| 6 | 0.2 | 2370.41 | 2371.19 | +0.78 | 467.3 | 470.7 | +0.46, +0.42 | 90.11 |
| 6 | 1.0 | 2455.88 | 2455.83 | -0.05 | 445.4 | 449.1 | -0.10, +0.56 | 90.13 |
| 7 | 0.2 | 2330.34 | 2331.08 | +0.74 | 469.0 | 472.5 | +0.46, +0.45 | 90.11 |
| 7 | 1.0 | 2412.75 | 2412.76 | +0.01 | 449.7 | 453.2 | -0.05, +0.48 | 89.99 |

The vtune 0.2 V points read 0.7 to 1.2 MHz higher than from 30 ns: their vt has 10 to 15 ns less to
relax (the same side as the settled value's drift, so the margins read smaller, not larger); the
vtune 1.0 V points within 0.35 MHz.

tune at cold: reach_2400_mhz 31.14 and reach_2483_mhz 32.10 after, q_leads 0, every point settled
(windows at most 0.38 MHz and 1.44% apart, band 7 at 0.2 V the widest), f_min_mhz 2132.18, f_max_mhz
2543.12; wall time 16.7 minutes. Before, from the deciding points only (the old deck's control in a copy of
the run folder, bands 0 and 2 at both ends, 2026-12-23): band 0 at 0.2 V 2450.52 MHz (after 2451.40),
band 2 at 1.0 V 2431.33 (after 2431.14), so reach_2483_mhz 32.98 and reach_2400_mhz 31.33 before
(band 1, the only other code near either end, has 1.9 and 2.8 MHz to spare after). At cold the
vtune 1.0 V points' frequency still rises and the 0.2 V points' still falls, so both margins read
smaller from the earlier windows, by 0.88 and 0.19 MHz.

tune at slow (after only): reach_2400_mhz 37.98, reach_2483_mhz 56.24, q_leads 0, every point
settled (windows at most 0.19 MHz and 0.59% apart); wall time 16.1 minutes.

swing at slow: vdiff_pk_mv 653.15 before, 654.17 after (+0.16%), worst point band 1, code 0 in both;
22 searching runs in both; the same six points. Wall time 42.6 minutes before, 18.0 after.

| band | code1 | vtune before | vtune after | f before | f after | swing I before | after | swing Q before | after |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 8 | 0.4806 | 0.4798 | 2401.49 | 2402.21 | 726.4 | 726.9 (+0.07%) | 728.6 | 729.3 (+0.09%) |
| 2 | 0 | 0.4368 | 0.4332 | 2400.38 | 2400.36 | 664.2 | 664.6 (+0.06%) | 661.4 | 661.5 (+0.01%) |
| 2 | 15 | 0.5252 | 0.5259 | 2401.85 | 2402.72 | 768.5 | 768.8 (+0.04%) | 778.8 | 779.7 (+0.11%) |
| 1 | 8 | 0.2977 | 0.2977 | 2400.90 | 2401.64 | 723.8 | 724.9 (+0.15%) | 726.7 | 728.3 (+0.22%) |
| 1 | 0 | 0.2729 | 0.2720 | 2400.00 | 2400.17 | 659.9 | 660.5 (+0.10%) | 653.1 | 654.2 (+0.16%) |
| 1 | 15 | 0.3171 | 0.3154 | 2400.63 | 2400.97 | 770.5 | 772.1 (+0.21%) | 783.4 | 784.5 (+0.14%) |

**Open.**
- tune's target (about 40% of its time, 15 minutes a run in CI) is not reached: a point runs 62% of
  what it ran, since the settled checks need the windows where they are. What would shorten it is in
  the circuit, not the bench: vt's 10 ns relaxation (the tuning filter's 10 kohm into the varactors'
  channel capacitance) and the weak mode selection at band 0, vtune 1.0 V at fast.
- tune was run at fast, cold and slow, swing at slow; tune at tt, the cold corner's whole old deck and
  the whole sign-off have not run with these decks. From these runs' times, tune's longest run in a
  whole CI run would be about 62% of its 2336 s (about 24 minutes) and swing's about 42% of its 2798 s
  (about 20 minutes); neither was measured in a whole run.
