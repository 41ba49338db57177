# ring: a common-mode latch instead of an oscillation, and a slow start

Found 2026-12-20 starting `blocks/ring.sp` from ring_en (ideal vreg, tt).

**Failure 1: no oscillation after ring_en.** The ring held with ph4 pulled low came up static:
ph0 and ph4 both low, ph1 and ph5 both high.
**Cause.** ph_m = not ph_(m+3) chains all eight inverters in one loop of even length, which has
a static solution with complements equal. The first cut coupled complements with NMOS pairs to
vsr; they share the sink's current and cannot pull a node down against an unstarved PMOS, so
the latch held even at 700 fins. Holding ph4 low alone is exactly that latch's pattern.
**Fix.** Cross-coupled PMOS (to vreg) between ph_j and ph_(j+4): a pair stuck low is pulled up
by the side that is not current-starved, so no common-mode state survives; the sink and its
cascode are cut in hold (vcas to 0). Checked: the ring starts from ring_en at every corner and
is within 0.2 % of its final frequency after 1.2 .. 1.9 ns.

**Failure 2: a 10 ns frequency tail after every start.** The sink's gate sat on the reference
loop's node; when ring_en rose, the sink drain stepped ~0.1 V and its gate-drain capacitance
(6700 fins) kicked the gate by 20 mV (+50 % frequency), and the compensated reference loop took
10 ns to recover; a 20 ns RC filter on the gate only stretched it.
**Fix.** The sink mirrors its own diode (Nd), a low-impedance node (~1/gm, 0.3 ns) fed by a
copy of the reference current. The copy's vreg dependence cancels: all PMOS copies of the
reference sit at the same Vsd, and the reference loop fixes their common factor.
