# The coil's uncoupled halves put the tanks' common mode on 2f

**Seen.** The project's stress row missed at fast, 1.32 V and 85 C: 1.586 V against 1.5 (a Gmc
pair device, drain at its tank's crest while its common source followed gates that sat in the
other tank's common-mode dip; docs/notes/stress-gmc-fast-hot.md). The model's trim step was 18 to
22% larger than the transistors' (docs/notes/model-agreement.md). Both had one cause (design
review, third review F1, F2): wq_ind's two halves were two uncoupled 2.5 nH inductors, so the tanks'
common mode (both halves in parallel to the centre tap at vdd, 1.25 nH, against the tank nodes'
capacitance to vss) resonated at 5.06 to 5.20 GHz, at or just above twice the oscillation
frequency, and the tails' 2f current built 14 to 46 mV of 2f ripple on the tanks.

**Cause.** The coil model, not the circuit: a symmetric centre-tapped spiral couples its halves by
about 0.5 to 0.7, which lowers its common-mode inductance to 1.25 nH (1 - k) / (1 + k).

**Fix.** spice/wq_ind.spice couples the halves with a K element (coil_k = 0.6) and rescales each
to 2.5 nH / (1 + k) with the same series loss, so the differential coil stays 5 nH with Q = 10 (design
review G3; tests/test_coil.py holds 5 nH, Q = 10 and the common-mode inductance for k = 0 and
0.6). No capacitance to vss was added at the tank nodes (design review G4): it would lower the
common-mode resonance again. The cmres bench (row cm_resonance) holds the resonance at least 1.3
times above twice the highest oscillation frequency.

**Result** (schematic tanks and coils, extracted core where signoff/welquad.toml runs it; `signoff
sim signoff/welquad.toml BENCH --corner X`, 2026-12-24):

| figure | k = 0 | k = 0.6 |
|---|---|---|
| stress at fast, 85 C (`stress --corner fast --at temp=85`, and `--at coil_k=0`) | 1.586 V | 1.267 V |
| f_cm / (2 f_max), worst corner (`cmres`, fast) | 0.918 | 1.811 |
| f_cm, lowest over tanks, band 0 and 7 and vtune, tt | 5.13 GHz | 10.14 GHz |
| tanks' 2f common-mode ripple at tt, codes 8/7 (`quad --corner tt`, later window) | 14 to 46 mV (codes 0 and 15, design review F1) | 1.9 to 2.4 mV |

The least coupling that meets cm_resonance is k = 0.35 (1.313 at fast, 1.3005 at ff, 1.08 V,
85 C; 1.299 at k = 0.34), stated in the datasheet's pins section. k = 0 stays recorded as a
crossing in docs/crossings.md with the rows it misses.
