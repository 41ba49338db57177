# ring: band overlap at the slow corners and the corner spread of the band table

Found 2026-12-20 with the vco bench (`python3 benches/vco.py`, five corners).

**Failure.** With the reference at ~1.5 uA/fin and no fixed capacitor the band table moved
0.85 .. 1.18x over the corners (ss_cold slow, ff_hot fast); covering 2.4 .. 3.6 GHz everywhere
then needed bands so coarse that bands 30/31 overlapped by -1 % at ss_cold and 12 % at ss_hot.
**Cause.** The top bands have the largest relative step (f ~ 1/C); at the slow corners the
ideal band capacitors are 15 % larger (cscale) while the tuning span is 13 % smaller (the Vgs/R
current is larger there and vtune's V-to-I has its knee ~40 mV higher).
**Fix.** (1) The reference, diode and sink run at 0.3 uA/fin, where Vgs/R rises at slow
process and falls at fast process about as the ring's own speed does the opposite: the table
moves least. (2) 30 fF of ideal capacitance per phase (to vreg), so the band step varies less
with cscale. (3) vtune's V-to-I mirrors into the sink diode through a wide PMOS diode, which
gives Nt the headroom to stay linear up to 0.45 V. Result (2026-12-20): every corner covers
2.4 .. 3.6 GHz; least overlap 51.1 % tt, 47.1 % ss_hot, 27.6 % ss_cold, 51.9 % ff_cold,
70.2 % ff_hot (row >= 20 %, ring budget >= 30 %: ss_cold is 2.4 points short). The price is a
tuning gain of 522 MHz/V at tt (456 .. 636 MHz/V over the corners), above the 200..500 target.
