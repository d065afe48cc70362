# Benches read their figures before the oscillator had settled

**Seen.** tune read its period 9 to 17 ns after a 10 mV kick and quad its phase from 15 ns, while
start-up takes up to 50 ns at cold; the varactors' large-signal C and the pairs' describing
functions move frequency and phase with amplitude, and the varactor gate bias (21 kohm rppd on
about 1.7 pF) drifts for tens of ns after the amplitude has settled (design review of the first
circuit, finding D2).

**Fix.** Each bench reads its figure in two windows and benches/figures.py fails a record whose
windows disagree: phase within 0.05 deg, amplitude within 2%, frequency within 1 MHz (0.04%; 0.05
deg is 0.056% of 90 deg).

| bench | windows | what is checked |
|---|---|---|
| quad | 20 cycles from 42 and 56 ns (run to 66 ns), every cycle's crossing averaged | phase, both output swings |
| top | 20 cycles from 30 and 44 ns before the search, 20 and 34 ns after done | phase, output swings; the readings before must end before test_en rises |
| tune | 15 periods from 20 and 30 ns (run to 40 ns) | frequency, output swing |
| swing | 15 periods from 26 and 38 ns (run to 45 ns) at each point | both tank swings; the point's frequency must lie in 2.397 to 2.4835 GHz |
| startup | 90 to 105 and 105 to 120 ns (unchanged) | amplitude; a record that has not settled counts as a 1000 ns miss |

Windows were chosen from the quad circuit read in 10-cycle windows from 6 to 74 ns at every corner
(experiment variant of the quad deck, codes 8 and 7, the injected coil error, 5 ps step,
`signoff sim` at tt, slow, fast, cold, 2026-12-23): after 40 ns the phase moved at most 0.02 deg
in 14 ns at every corner (slow is slowest: 1.76 deg at 34 ns, 1.78 at 46, 1.80 at 70), the tank
amplitude less than 0.5%, the frequency less than 0.3 MHz.

**Old window against settled** (the decks print the old window as well; `signoff sim
signoff/welquad.toml quad --corner C --samples 0 --at c1=K --at c2=7 --at dli=-0.026631`,
deck of commit 4e7f021, 2026-12-23):

| corner | codes | settled error | old window (15 ns, 35 cycles) minus settled |
|---|---|---|---|
| tt | 12, 7 | 0.474 deg | -0.011 deg |
| slow | 8, 7 | 1.794 deg | -0.191 deg |
| cold | 8, 7 | 2.816 deg | +0.100 deg |
| cold | 13, 7 | 0.129 deg | +0.254 deg |

tune at slow (`signoff sim signoff/welquad.toml tune --corner slow --samples 0`, deck of commit
4e7f021, 2026-12-23): the old window (15 periods from 9 ns) read 0.35 to 4.35 MHz above the later
window (largest at band 7, vtune 0.2 V; 1.8 to 2.7 MHz at vtune 0.2 V elsewhere, under 1.6 MHz at
1.0 V); the two new windows agreed within 0.56 MHz. tune_2400 56.29 MHz, tune_2483 42.01 MHz.
The run took 9 minutes (16 points of 40 ns).

Not run: quad at fast with its mismatch samples; tune at cold; startup at any corner after the
change (its windows did not move; figures.py now makes the 2% check that the deck made).
