# ring: at the cold corners 3.6 GHz needs the top band (sink current, not the band array)

Found 2026-12-21 for pll:spec:model_assertions (docs/attempts/model_assertions.md). The range
assertion fires at N = 14.4 at ss_cold and ff_cold because the band search settles on
band 31. This note separates the cause and tries three changes on a snapshot. No product file
was changed.

**How it was run.** The runs used single (band, vtune) points of `vco.run_points` (vreg + ring
with the phases' loads, as in the vco bench) on a copy of blocks/ (build/ringtop/blocks-snap),
with spicelib.BLOCKS_DIR pointed at a measuring copy. That copy adds 0 V sources in series
with Ncas (the total sink current, Nsk + Ntk) and with Ntk (the tuning part). Driver:
`SIGNOFF_CORNER=<c> python3 build/ringtop/pts.py <blocks> <rundir> "b:v ..." [temp=.. | rscale=..]`.
There were 31 runs of 2 to 16 points, at most 4 at once, 37.7 simulated minutes in all,
2026-12-21. The figures are in build/ringtop/*.out.

**What the band search needs.** rtl/gsc_bandsearch.sv takes the band nearest the target at
mid vtune (0.30 V). 3.6 GHz therefore stays off band 31 only if f(30, 0.30) + f(31, 0.30)
> 7.2 GHz (or f(30, 0.30) >= 3.6). Likewise, 2.4 GHz stays off band 0 only if f(0, 0.30) +
f(1, 0.30) < 4.8 GHz. This test is stricter than "fmin (band 0 at 0.15 V) <= 2.4 GHz".

| corner | Isink mA (31, 0.45 V) | f(31, 0.45) GHz | f/Isink GHz/mA | f(30,.30)+f(31,.30) vs 7.2 | f(0,.30)+f(1,.30) vs 4.8 |
|---|---|---|---|---|---|
| tt | 2.527 | 3.8093 | 1.507 | 7.350 (band 30) | (band 7 at 2.4) |
| ff_hot | 2.438 | 3.7427 | 1.535 | 7.209 (+0.13 %) | 4.747 (-1.1 %) |
| ss_cold | 2.432 | 3.6924 | 1.518 | 7.117 (-1.2 %: band 31) | (band 13) |
| ff_cold | 2.241 | 3.6014 | 1.607 | 6.950 (-3.5 %: band 31) | (band 7) |

**Cause: the sink current, and within it the resistor corner.** Two observations clear the
band array:

- At the cold corners the ring and its array give as much frequency per mA as at tt, or more
  (f/Isink in the table).
- The array spans more at cold than hot at the same process. f(31, 0.45)/f(0, 0.45) is
  1.883 at ss_cold, 1.706 at tt, 1.607 at ff_cold and 1.537 at ff_hot. The top step
  f(31)/f(30) is 1.028 at ss_cold, 1.022 at tt, 1.019 at ff_cold and 1.017 at ff_hot.

I separated current from array by giving the cold corners tt's current through Rr alone
(Rr x 0.887 at ff_cold, x 0.9625 at ss_cold, Isink 2.545 / 2.528 mA):

- ff_cold then reaches 3.9432 GHz at band 31 and 3.8707 GHz at band 30 (0.45 V), above tt.
- ss_cold reaches 3.7966 and 3.6949 GHz, within 0.3 to 0.9 % of tt.

The current, in turn, is short because of rscale 1.15. The corner set pairs it with -40 C. It
is not short because of the Vgs/R reference's temperature behaviour:

- At fixed R the reference gives more current when cold. ff_cold at 25 C (rscale 1.15) carries
  2.049 mA against 2.241 mA at -40 C.
- ff_cold with rscale 1.0 (at -40 C) carries 2.621 mA and reaches 4.0245 GHz.
- Vgs(Nr1) is 0.2412 V at tt, 0.2775 V at ss_cold (+15 %, which cancels Rr's +15 %),
  0.2519 V at ff_cold (+4.4 %, so the current is -9 %) and 0.1815 V at ff_hot.

Consequence for the open drift item (docs/notes/drift-held-band.md): a PTAT term that flattens
the held band over temperature would take this cold rise away. ff_cold's top would fall about
9 % (toward its 25 C figure, 3.34 GHz at band 31). That drift fix and the range conflict. The
other drift fix (re-selecting the band while locked) does not.

**Candidates (snapshot only).** Points at ss_cold, ff_cold and ff_hot, plus K2 at tt and
ss_hot. Overlap is that of bands 30/31 at ss_cold, the least pair there: base 29.6 %,
27/28 31.9 %, 23/24 37.6 %, 15/16 45.3 %, 7/8 55.6 %.

| | K1: Cf 30 -> 22 fF | K2: Cf 30 -> 22 fF, bands x1.052 (5.26 fF LSB) | K3: Rr 3.81 -> 3.68 k |
|---|---|---|---|
| f(31, 0.45) ff_cold | 3.7225 (+3.4 %) | 3.7223 (+3.4 %) | 3.6976 (+2.7 %) |
| f(31, 0.45) ss_cold | 3.8755 (+5.0 %) | 3.8754 (+5.0 %) | 3.7860 (+2.5 %) |
| 3.6 GHz at ff_cold: sum vs 7.2 | 7.181: band 31 | 7.177: band 31 | 7.142: band 31 |
| 3.6 GHz at ss_cold | band 30 or 29 | band 30 or 29 | 7.304: band 30 |
| fmin ff_hot (0, 0.15) | 2.3302 (+1.9 %) | 2.2862 (+0.0 %) | 2.3539 (+3.0 %) |
| 2.4 GHz at ff_hot: f(0,.30), f(1,.30) | 2.4058, 2.4335: band 0 | 2.3606, 2.3887: band 1 | 2.4270, 2.4543: band 0 |
| overlap 30/31, ss_cold | 25.6 % | 21.7 % (27/28 25.5 %, 23/24 32.0 %) | 26.4 % |
| cost | none in power or devices | none in power or devices; ideal capacitance the same (1480 fF a ring); switch Ron*C 7.0 -> 7.4 ps | +3.7 % sink current (+0.08 mA at ff_cold), overlap |

K2 at tt gives f(31, 0.45) 3.9593 (+3.9 %), band 30 for 3.6 GHz and f(0, 0.15) 2.1221. At
ss_hot it gives 4.0198 (+4.5 %) and f(0, 0.15) 2.0501 (base 2.0481). Across all runs, K1 and
K2 change no current or vreg.

**Verdict.** K1 and K3 move 2.4 GHz onto band 0 at ff_hot, so they trade one rail for the
other. K2 keeps the bottom of the table where it is and lifts the top 3.4 to 5.0 %. It
clears ss_cold (band 30 for 3.6 GHz), but at ff_cold it leaves 3.6 GHz on band 31 by 0.3 %
(7.177 against 7.2 GHz). Its overlap at ss_cold, 21.7 %, holds the row's 20 % but is further
below the ring budget's 30 % (base 28.6 % in the full bench).

What remains at ff_cold is about 1 to 1.5 % of frequency. It needs to come at the cold
corners without coming at ff_hot, whose bottom has 1.1 % of slack. With K2, ff_hot's top has
3.1 % (sum 7.422 GHz). That points to K2 plus a small CTAT term in the sink reference: about
+2 % current at -40 C and -2 % at 125 C, zero at 25 C. By K3, f moves about 0.7x the current.
This is an estimate, not run. The term would add roughly 0.015 %/K (about 15 %) to the held
band's -3.2 MHz/K drift, in the direction that the drift fix opposes.

**Not run.** The whole vco bench at any corner. The model bench, so the assertion itself was
not rechecked; band choices here come from the search rule above. K2 plus a temperature term.
The wirex = 2 rows. ss_hot and tt for K1 and K3. The overlap of K1 and K3 below band 30.

**Seen in passing.** The 0.15 V points that follow a 0.45 V point (every band after a
session's first, as in the vco bench's table) read the tuning current 0.005 mA (ss_cold) to
0.004 mA (ff_cold) higher than a settled first point: 0.0083 against 0.0030 mA. That is
~0.2 % of the sink current, so those f(b, 0.15) read slightly high and the bench's overlaps
slightly low (conservative).
