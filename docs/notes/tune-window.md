# tune's settled check failed on the extracted core at tt, fast and cold

**Seen.** In the first whole sign-off with the drawn core (`.ci/run` on a clean clone, commit d98285e,
2026-12-23), benches/figures.py refused tune's records at tt, fast and cold: band 0 at vtune 0.2 V
read 2532.17 then 2530.49 MHz (tt), 2676.23 then 2673.44 (fast) and 2446.16 then 2444.06 (cold) in
its windows from 20 and 30 ns, more than the 1 MHz allowed. At slow it passed (reach 32.11 and 58.81
MHz). The windows had been chosen from the slow corner alone.

**Cause.** After the amplitude has settled, the varactors' gate bias (21 kohm rppd from vvar on the
1.45 pF coupling MIM and the varactor, about 30 ns) is still recovering from the start-up's rectified
swing, and with it the varactors' C. The drift is largest where the swing is largest (fast) and at
band 0, where the varactor is the largest share of the tank.

**Fix.** tune reads its windows from 60 and 70 ns (run to 80 ns, so that band 7's 15 periods at 2.1 GHz end inside the run), two time constants later: the
drift falls by about e^(-40/30) = 0.26, under 1 MHz in 10 ns at every corner. The bench takes about
twice as long (16 points of 80 ns); its time-out is 75 minutes.

**The same run: swing's time-out.** The swing bench (a vtune search for 2.400 GHz at each of six
points) took more than its 30 minutes at slow on the extracted core with 8 runs on 8 cores, and was
stopped with five points read (smallest 643.5 mV, stage 2, band 1, vtune 0.286 V, code 0). Its
time-out is now 60 minutes.

**Later.** The slow part was the varactors' channel node vt relaxing through the vtune pin's 10 kohm, not
their gate bias; with the pin held by 20 pF the windows moved back to 20 and 30 ns (docs/notes/tune-settling.md).
