# Frequency still moving 50 ns after start-up: the varactors' channel node, not their gate bias

**Seen.** The tune bench had to read its windows from 60 and 70 ns (docs/notes/tune-window.md), so a
point took 80 ns of simulation and the bench at fast about 56 minutes on the extracted core: over the
sign-off's time on its own. The drift had been put down to the varactors' gate bias (21 kohm on the
1.45 pF coupling MIM).

**Measured.** One tune point (band 0, vtune 0.2 V, middle trims) at fast on the extracted core, the run
folder of `signoff sim signoff/welquad.toml tune --corner fast --samples 0` (commit 81fc820,
2026-12-23) run in copies with averages over 12 periods every 10 ns:

| from | f (MHz) | tank swing (V) | vgp (V) | vt (V) | vtune pin (V) |
|---|---|---|---|---|---|
| 10 ns | 2691.55 | 0.858 | 0.6428 | 0.2228 | 0.2159 |
| 30 ns | 2689.07 | 0.846 | 0.6422 | 0.2102 | 0.2071 |
| 60 ns | 2687.37 | 0.838 | 0.6430 | 0.2030 | 0.2021 |

(10 ps step in this copy.) The gate bias vgp stays within 1 mV, and halving its resistor (10 kohm)
changed nothing. The tuning node vt and the pin move: as the swing grows, the varactors' channels
take up a different mean charge and push it onto vt, which relaxes through the tuning filter's
10 kohm and the pin's 10 kohm source (about 25 ns with their capacitance).

**Fix.** The benches drive vtune as a synthesiser's loop filter holds it, through 10 kohm with 20 pF at
the pin (benches/pins.inc; corequad the same). The same point (5 ps step, 12-period windows) then moves
0.42 MHz from 25 to 35 ns and 0.30 MHz from 30 to 40 ns at fast, against 1.2 MHz from 25 to 35 ns with
10 kohm alone; at cold band 0 at 0.2 V moves 0.5 and 0.3 MHz and band 7 at 1.0 V under 0.1 MHz, with
the phase within 0.03 deg. From 20 to 30 ns the same points move 0.62 MHz (fast band 0), 0.67 MHz (cold band 0) and 0.1 MHz (cold
band 7), and their swing 0.6%, 0.9% and 0.8%. tune reads its windows from 20 and 30 ns and runs 39 ns a point (was 80);
corequad reads from 26 and 44 ns (was 40 and 58). The settled check of each bench (1 MHz, 0.05 deg,
2%) still judges every record.

The pin's own capacitor then keeps a few mV for about 200 ns (vt 0.2023 V at 45 ns at fast), which
reads the frequency about 0.5 MHz off its final value at that point; the windows' agreement bounds it.

**Later.** tune reads two back-to-back windows of 8 periods from 15 ns and runs 24 ns a point; vt's
relaxation is one of the three things that set that time (docs/notes/tune-swing-run-time.md).
