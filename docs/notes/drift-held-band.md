# drift: a band held over temperature drifts six times what the fine span can absorb

Second review, case 1. `SIGNOFF_CORNER=tt python3 benches/drift.py build/regulator/drift/tt2
--band=21`, 2026-12-20, 4.2 minutes (band 21 is the band nearest 3.05 GHz in the vco bench's
tt table of the same day; without --band the bench benches all 32 bands itself).

**Allowed drift.** At 25 C, 0.70 V, band 21 spans 2.9564 .. 3.1053 GHz over vtune 0.15 ..
0.45 V and reaches 3.05 GHz at 0.3477 V: the window absorbs +55.3 MHz (allowed_drift_mhz, the
distance to the nearer end of the fine span). Wherever the target falls in a band, the band
chosen assures half the fine span less half the band step: 46.5 MHz (design_margin_mhz). The
drift of a held band over temperature and supply must stay inside that, less what droop and
the search leave (architecture: 3 search quanta).

**Seen.** With band 21 and vtune 0.3477 V held (tt process and passives):

| temp, vdd | drift | vtune for 3.05 GHz | margin to the window |
|---|---|---|---|
| -40 C, 0.665 V | +208.0 MHz | -0.166 V | -316 mV |
| -40 C, 0.735 V | +213.2 MHz | -0.170 V | -320 mV |
| 125 C, 0.665 V | -322.2 MHz | 0.917 V | -467 mV |
| 125 C, 0.735 V | -311.0 MHz | 0.879 V | -429 mV |

drift_mhz = -322, vtune_margin_mv = -467, covered = 0. Supply moves the held band only
5 .. 11 MHz over 0.665 .. 0.735 V (the regulator); temperature moves it -3.2 MHz/K.

**The full grid (issue 22).** The bench now takes the held band over all nine points of
-40 / 25 / 125 C x 0.665 / 0.70 / 0.735 V, one session a point, and chooses the band itself
over the 32 bands: `SIGNOFF_CORNER=tt python3 benches/drift.py build/h1/drift`, 2026-12-22
15:15 to 15:19, a check of the bench's code before the ring changes. Band 21 again, 2.9548 /
3.0251 / 3.1047 GHz at 0.15 / 0.30 / 0.45 V, 3.05 GHz at 0.3470 V; allowed_drift_mhz 54.7,
design_margin_mhz 47.1. Drift of the held band, MHz:

| | 0.665 V | 0.70 V | 0.735 V |
|---|---|---|---|
| -40 C | +207.5 | +212.1 | +213.0 |
| 25 C | -10.0 | 0 | +5.0 |
| 125 C | -321.0 | -313.8 | -309.5 |

drift_mhz = -321.0, vtune_margin_mv = -497.3 (125 C, 0.665 V wants vtune 0.947 V), covered = 0.
The supply-only points at 25 C stay inside the window (vtune 0.366 and 0.338 V, margins 84
and 112 mV); every hot and cold point leaves it. Minutes by stage: band table 1.5, 25 C curve
0.3, the other eight points 2.0; 3.8 in all on one core at a load of ~5 on 8 cores.

**Cause.** The ring's frequency is its sink current over its node capacitance and swing; the
current is a Vgs/R reference (ring.sp, Nr1..Nr5, Rr), and Vgs at 0.3 uA/fin falls with
temperature, so the current and the frequency fall ~0.1 %/K. The band table was designed to
move least over process (ring-band-overlap.md), not over temperature at a held band.

**Fix: not made (open).** Either the ring's current reference gets a PTAT part that cancels
the Vgs/R slope to about 0.25 MHz/K (a twelfth of today's) so that the fine span covers
-40 .. 125 C, or the logic re-selects the band while locked when vtune nears a rail (a band
step costs a relock; the architecture's helper steps the band only on a rail during
acquisition). Both are design changes beyond this round; the row-level consequence is that a
die locked at one temperature loses lock after roughly 15 C of change.
