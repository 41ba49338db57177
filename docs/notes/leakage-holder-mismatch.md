# leakage: the held vtune node leaks 37 pA at ff_hot with mismatch (budget 30 pA)

Found 2026-12-20 with `SIGNOFF_CORNER=ff_hot python3 benches/leakage.py` (blocks as
committed at HEAD 0fa0caf; vreg, ring, sscp, lpf; ten seeds; run build/probes/leakage_ff_hot).

**Failure.** leak_pa = 36.8 pA (seed 5, vtune 0.15 V: current into vtune, vtune rises), against
R7's 30 pA for the whole node; five of ten seeds are over 20 pA, two over 30 pA. Without
mismatch the node leaks 21.0 pA at 0.15 V and 7.8 pA at 0.45 V; at tt 7.4 pA worst. The
droop over 100 us on C1 + C2 (9.38 pF at ff_hot) is 0.38 mV, inside the 0.7 mV relock budget.

**Cause.** Split by block at seed 5, vtune 0.15 V: sscp -22.5 pA, ring -7.5 pA, lpf -6.9 pA.
- sscp: the holder OTA that keeps m at vtune has a 2-fin 84 nm PMOS pair (sigma ~7 mV a
  device); with mismatch m sits -18 .. +14 mV from vtune (+6.9 mV without), and the output
  switch's 3-fin NMOS passes ~1.4 pA per fin per mV at vtune 0.15 V
  (sscp-standby-leakage.md). The lpf's holder (same pair) is -30 .. +15 mV off; at 0.15 V its
  1-fin switch adds up to 7 pA.
- ring: the 100-fin tuning device Nt leaks 7.3 .. 7.6 pA out of its gate into vtune at
  0.15 V on every seed (its gate current, not split further here), a quarter of the budget.
This is the case review R12's "lesser" list foresaw (holder pairs' mismatch, ~70 pA at 2 sigma).

**Fix (for the sscp/lpf and ring designers; not made here).** Holder input pairs with ~8x the
fins (offset sigma ~2.5 mV), or a holder whose offset is trimmed or chopped, so that m and mid
stay within a few mV of vtune with mismatch; and less gate current from vtune in the ring
(less gate area on Nt, or its terminals biased in standby so that its gate current
stops). Then rerun `SIGNOFF_CORNER=ff_hot python3 benches/leakage.py`.
