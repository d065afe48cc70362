# The swing bench gives no figure at the crossings at -40 C

**Seen.** In the crossings on the extracted core with the coupled coil (docs/crossings.md, run C5,
2026-12-24) the swing bench failed its own settling check at slow_cold, ff_wcs and ss_bcs_high, the
three crossings at -40 C: a point's two 10-period windows from 14 ns differed by more than 2% (band
2, code 8 at slow_cold: 554.2 then 535.1 mV). The smallest later windows, still falling, were 472,
588 and 675 mV. In the first run of the same day on the schematic core the deck also stopped on
`let f8 = fm` at slow_cold and ff_wcs_low: its band search aims at 2.400 GHz but its vtune search at
2.402 GHz, so a band whose top end lies between them leaves the second search without a point.

**Cause.** The deck's 24 ns points are set for the slow corner at 85 C, where the swing row holds
and settles; at -40 C the tails' bias and the varactors' gate bias settle more slowly, and the
swing falls for longer. The swing row is held at slow alone, so no row is missed.

**Fix.** Not made: a longer run a point at the cold crossings, and one target for both searches, are
open (the swing has no limit at these crossings; the figures stay printed as bounds in
docs/crossings.md).
