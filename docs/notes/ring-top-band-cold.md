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

## Follow-up (2026-12-21): K1's caps plus a colder Vgs/R reference (candidate C)

Snapshot work only; no product file changed. Everything is under build/ringtop2/: the
snapshot blocks-snap (blocks/ of 2026-12-21), the candidates A, B, C (made by `mkcand.py`
from it), the runs and their .out files.

**The cold-side term, built from the reference itself.** The spec keeps R and C ideal, with no
temperature coefficient, so the term has to come from a device. Vgs(Nr1) falls with
temperature more steeply the lower Nr1's current density is (the n*kT/q*ln(density) part is
PTAT). So more fins on Nr1, with Rr trimmed back to tt's current, makes I = Vgs/Rr more CTAT.
DC operating points of the reference were taken with the ring held, so the standby dummy
carried the sink current. Driver: `SIGNOFF_CORNER=<c> python3 build/ringtop2/refdc.py <ring.sp>
<dir> "nfin:Rr_k ..." [temp ...]`. The table gives I(Rr) against Nr1 = 49 fins, at equal
current at tt and 25 C:

| Nr1 fins, Rr | tt -40 C | tt 125 C | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 60, 3.71 k | +0.75 % | -1.95 % | +0.77 % | +0.77 % | -1.55 % | -2.20 % |
| 70, 3.64 k | +1.34 % | -3.53 % | +1.39 % | +1.38 % | -2.77 % | -3.93 % |
| 84, 3.55 k | +2.06 % | -5.46 % | +2.14 % | +2.09 % | -4.28 % | -6.16 % |

The term is not the symmetric +-2 % that the note proposed. Hot Vgs is small (0.18 V at
ff_hot), so the same PTAT drop is a larger share of it, and each +1 % when cold costs about
-3 % at ff_hot. That is still useful. ff_hot's bottom is exactly what K2's band caps x1.052
were bought for, and the hot loss fixes it instead. So the caps can go back to K1's (5 fF
LSB, 25.6 % overlap at ss_cold against K2's 21.7 %). ff_hot's top has ~2.6 % to give.

**Candidates.** All three have Cf 30 -> 22 fF and Nr1 49 -> 70 fins (0.23 uA/fin).

- A: band caps x1.0, Rr 3.57 k (+2 % current at tt).
- B: as A, with band caps x1.026.
- C: band caps x1.0, Rr 3.61 k (+0.8 % reference current at tt).

Single points were taken with ringtop's driver (`SIGNOFF_CORNER=<c> python3
build/ringtop2/pts.py <cand> <rundir> "0:0.30 1:0.30 30:0.15 30:0.30 30:0.45 31:0.15 31:0.30
31:0.45"`, summary in `build/ringtop2/summary.py`). The table gives the band search's sums
against 7.2 and 4.8 GHz. Each needs 0.5 % to spare.

| corner | A top / bottom | B top / bottom | C top / bottom |
|---|---|---|---|
| tt | +7.26 % / -5.63 % | +7.22 % / -6.67 % | +6.37 % / -6.46 % |
| ss_hot | +7.20 % / -10.41 % | +7.17 % / -11.45 % | +6.44 % / -11.10 % |
| ff_hot | +1.85 % / **-0.55 %** | +1.82 % / -1.49 % | +0.99 % / -1.45 % |
| ss_cold | +5.82 % / -15.81 % | +5.79 % / -16.86 % | +4.95 % / -16.55 % |
| ff_cold | +1.94 % / -4.46 % | +1.91 % / -5.43 % | +1.05 % / -5.35 % |
| overlap 30/31, ss_cold | 23.4 % | **21.2 %** | 24.3 % |
| sink current at tt (30, 0.30 V) | +1.6 % | +1.6 % | +0.4 % (I(vdd) +0.25 %) |

- A passes, but with 0.05 % left at ff_hot's bottom.
- B fails the 22 % overlap: the x1.026 LSB costs what the larger cold current costs again.
- C centres the slack: 0.5 to 0.55 % beyond the required 0.5 % at ff_cold's top and
  ff_hot's top, and 0.95 % at ff_hot's bottom.

C's band choices:

- 3.6 GHz never lands on band 31, since f(30, 0.30) + f(31, 0.30) > 7.2 GHz at every
  corner. It lands on band 30 at ff_cold and ff_hot (f(30, 0.30) 3.6023 and 3.6043 GHz), on
  band 29 at ss_cold (below), and on a lower band at tt and ss_hot (f(30, 0.30) 3.79 GHz
  there; the band itself was not run).
- 2.4 GHz stays off band 0 at every corner.
- f moved 0.72x the sink current (ff_cold: +1.8 % current, +1.3 % top against K1).

**C's overlap at ss_cold, over the bands it uses.** Bands 10 to 31 were run at 0.15, 0.30 and
0.45 V, each band's three points in a row as in the vco bench. They ran as four pts.py runs
of 15 to 18 points (bands 10-15, 16-20, 21-25, 26-31), 9.9 simulated minutes. Overlap is
vco.figures' rule: (f(b, 0.45) - f(b+1, 0.15)) over the larger span
(`build/ringtop2/ovtable.py ov_C_ss_cold_*`). The band search picks:

- band 11 for 2.4 GHz (2.3957 GHz at 0.30 V),
- band 22 for 3.05 GHz,
- band 29 for 3.6 GHz (3.6168 GHz).

Over the pairs 11/12 .. 28/29 the least overlap is 27.2 % (27/28); 28/29 is 28.7 %,
23/24 33.5 % and 15/16 44.5 %. The pairs beyond the used range are 29/30 at 24.5 % and 30/31
at 23.8 % (24.3 % in the separate run). The table's 0.15 V points follow a 0.45 V point, so
these overlaps read slightly low (see "Seen in passing").

**Held-band drift at tt.** Band 21 held from 25 C, vtune 0.30 V, 0.70 V (pts.py with
temp=-40 / 25 / 125):

- base: 3.0251 GHz at 25 C, +211.2 MHz at -40 C, -314.6 MHz at 125 C (+6.98 % / -10.40 %);
- C: 3.1301 GHz at 25 C, +253.6 / -390.2 MHz (+8.10 % / -12.47 %).

The drift bench, unchanged, was run on each snapshot through `build/ringtop2/drift_on.py`,
which only points spicelib.BLOCKS_DIR at the snapshot (`SIGNOFF_CORNER=tt python3
build/ringtop2/drift_on.py <blocks> <rundir> --band=B`):

- base, band 21: drift_mhz -321.0 (+213.0 at -40 C), vtune_margin_mv -497;
- C: band 21 no longer reaches 3.05 GHz at 25 C (3.0579 .. 3.2119), and the bench says so.
  Band 20, C's band nearest 3.05 GHz, gives -391.1 / +251.3 MHz and -516 mV.

So C makes the held band's drift about 20 % worse (-3.2 -> -3.9 MHz/K), the direction that
the drift fix must cancel (drift-held-band.md). The range conflict with a PTAT drift fix
stands as described above: C makes it larger, not smaller.

**Costs and side effects of C, not benched:**

- v(a) falls 0.2412 -> 0.2303 V at tt. Nr5 now works 13 mV below Nc6's Vsd (v(g) 0.2432 V),
  where the two were 2 mV apart; the ratio error is fixed and inside the figures above.
- ring.sp's header sentence "Nr1, Nd and Nsk run at the same low density" would change for
  Nr1.
- Rr's thermal noise current rises 5 % (3.81 -> 3.61 k), and Nr1's flicker falls with its
  area. Both pass the Rgf/Cgf filter; the bias-noise figures were not rerun.
- A larger gate on node a can change the reference's settling at power-on and at the wake.

**Run:**

- 25 pts.py runs: A and B at five corners, C at five corners plus the ss_cold overlap
  table, and the drift points. 31.6 simulated minutes.
- 3 drift bench runs (12.3 minutes).
- ~45 DC operating points (under 2 minutes).
- At most 4 ngspice runs at once, 2026-12-21. Wall clock about 20 minutes.

**Not run:**

- The whole vco bench at any corner, and the model bench (so the N = 14.4 assertion itself
  was not rechecked).
- The wirex = 2 rows.
- Supply pushing, wake, standby-dummy match and bias noise with C.
- Overlap at other corners beyond 30/31. There C gives 44.6 % (ss_hot), 50.9 % (tt), 57.0 %
  (ff_cold) and 71.0 % (ff_hot).
- Candidate A's and B's overlap below band 30.
