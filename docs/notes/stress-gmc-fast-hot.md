# Stress: a Gmc pair device sees 1.58 V drain to source at fast and 85 C

**Seen.** The project's stress row (no core or buffer device over 1.5 V between two terminals over a
cycle, design review R6) read 1.578 V at the fast corner at 85 C (ff, 1.32 V, bcs passives) in the CI
run of commit 0c93d1a, the first at that temperature on the extracted core; the other eleven corner and
temperature values were within 1.5 V. On the redrawn core with the 16u bias diodes it reads 1.580 V
(`signoff sim signoff/welquad.toml stress --corner fast --at temp=85`, commit 81fc820, 2026-12-23).

**Cause.** The bench runs the worst case of the pins' ranges: band 0 (highest Rp), both trims at 15
(most Gm current), vtune 0.2 V. The tank swings from 0.73 to 2.08 V. A Gmc device's drain is on its own
tank and its gate on the other stage's: when its drain is at the crest, the other tank is near its zero
crossing, and its common mode then dips to about 1.1 V (the second harmonic of the tail nodes' charging
current through the coil's common-mode path; I's and Q's second harmonics are in antiphase). The Gmc
common source follows the gates a VGS down, to 0.49 V: 2.07 - 0.49 = 1.58 V. The Gm pair's own drain to
source peaks at 1.22 V (its common source rides on the low drain). The swing there is 2.2 times the
swing row's slow corner (643 mV against 600 needed), so a fixed cut of the tails' current cannot serve
both corners.

**Attempts.**
1. Gmc pair twice as wide (48u, fingers of 12u in a copy of the extracted netlist, both stages):
   stress 1.411 V at fast and 85 C, met; but at tt the quad bench's outputs fell from 452 to 405 mV
   (tank swing down about 10%; frequency 2479.3 against 2483.6 MHz, error 0.175 against 0.178 deg),
   which would take the swing row at slow (643 mV) under its 600 mV. Not taken. (Copies of the run
   folders of the stress and quad runs above, 2026-12-23.)
2. Gmc pair 1.5 times as wide (fingers of 9u in place of 6u, the 16 Gmc finger devices of both stages in a
   copy of the extracted netlist; the stress run folder of `signoff sim signoff/welquad.toml stress --corner
   fast --at temp=85`, commit c8178ea, 2026-12-23, run by hand; 1.580 V as drawn): 1.482 V, met by 18 mV; but the tank swing of
   the quad bench at tt (sample 1's run folder, the same change) fell from 781.9 to 722.2 mV (7.6%) and the
   outputs' from 508.6 to 486.3 mV: the swing row at slow (653 mV over five points in the clean-clone run of
   commit 075b4e7) would keep about 603 mV, 3 mV over its 600. Not taken: no margin left for the swing row.
3. A capacitor on the tails' common nodes, so that they would hold their mean rather than follow the
   gates' dip (the same stress run folder, 1 pF from each stage's Gmc common source to vss): 1.722 V,
   worse (the node's waveform and the tank swing with it were not read); with 1 pF on the Gm common
   sources as well: 1.553 V. Not taken.

**Open.** An amplitude control of the tails (a peak detector on the tanks setting nb_gm and nb_gmc
together, so that the trim's current ratio stays) would hold the swing near its slow-corner value at
every corner and take the Gmc device's drain to source well under 1.5 V; it is not built. The row
stays in signoff/pending with its figure as drawn, 1.580 V.
