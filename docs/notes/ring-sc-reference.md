# ring: a switched-capacitor bias in place of the Vgs/R reference (review R20): tried, not taken yet

Found 2026-12-21 (review R20); tried 2026-12-22 for pll:spec:range_low, range_high and
band_overlap, on the branch scring (not in this landing). The landed ring's sink current is
Vgs(Nr1)/Rr: it falls with R (+15 % at the hot corners) and with temperature (Vgs of a
subthreshold device, about -1 mV/K), so the hot corners run slow and the cold corners fast. At
the specification's corners of 2026-12-21, ff_hot reaches 2.9336 GHz at most and ff_cold
2.7558 GHz at least; no band plan of 32 bands with ~55 MHz of fine span covers both.

**What the current has to follow.** A first set of runs held the ring's current with an ideal
source into the sink diode Nd (the landed ring otherwise; `vco.run_points` on five points: band
0 at 0.15 and 0.45 V, band 16 at 0.30 V, band 31 at 0.15 and 0.45 V; a copy of blocks/ with
`Iref vreg g {...}` in place of Nc6; 2026-12-22 15:00 to 15:20, all five corners):

| current into Nd | fmin (band 0, 0.15 V) over the corners | fmax (band 31, 0.45 V) over the corners |
|---|---|---|
| 63 uA * cscale (a switched capacitor's law) | 2.058 (ff_cold) .. 2.152 (ff_hot) GHz | 3.490 (ff_hot) .. 4.051 (ss_cold) GHz |
| 63 uA (no spread at all) | 1.873 (ss_cold) .. 2.369 (ff_hot) | 3.627 (ss_hot) .. 3.936 (ff_cold) |
| 63 uA / rscale (a flat voltage over R) | 1.782 (ss_hot) .. 2.605 (ff_cold) | 3.379 (ss_hot) .. 4.348 (ff_cold) |

A current proportional to cscale moves the bottom band by 4.5 % over the corners, against
46 % for V/R. The top band moves more (the devices' own capacitance does not scale with
cscale), but 2.328 to 3.708 GHz (3 % inside 2.4 and 3.6) then needs only ~7 % more current. A
flat voltage over R needs a ratio of ~2.1 a corner, about twice the landed fine span.

**The design tried** (branch scring, blocks/ring.sp). Csc (ideal, cscale, 1.8 pF) is switched
at refo's 250 MHz between a and ground by Ns1 and Ns2 on non-overlapping phases made on vreg
from refo; an amplifier (PMOS pair Npa/Npb on a mirror, output o, gain stage Nr3 into the
master diode Nr4; Co on o the dominant pole) holds a at vh = 0.3 vreg (ideal resistors, so
rscale drops out), and the master Nr5 feeds a exactly Csc * vh * fref (~70 uA at tt), which
Nc6 copies into Nd and the sink 40x as before. The ring gets a port refo after ring_en
(blocks/pll_core.sp wires refbuf's refo). Bands 5.75 fF a unit (15 % more), Rt 18 kohm (from
23.5) for the overlap at ss_hot. A first cut drove c from the pair's drain: at ff_hot the vh
side ran in triode (a 0.176 V against vh 0.160 V, 10 % more current), and the operating point
was not found; the gain stage Nr3 fixed it (a = vh within 0.1 mV at tt).

**Operating points.** Csc carries no DC current, so an operating point of the real switches is
the zero-current state. The branch's benches/spicelib.py swaps in the switched capacitor's
averaged equivalent (1/(Csc*fref) from a to ground in place of Ns1 and Ns2) for .op, .dc and
.noise decks and starts every transient from .ic on a, o and c taken from the averaged deck's
operating point, moved to the switches' periodic state (docs/notes/ring-sc-start.md). The
equivalent is made from the devices Csc, Ns1 and Ns2, not from comment lines in the block:
a first form kept it as "*sc-avg" comment lines of blocks/ring.sp, which signoff's netlist
drops, so under signoff every deck ran from the zero-current state (the vco bench at tt:
"band 0 vtune 0.15: the ring does not oscillate", sign-off run on the branch, 2026-12-22
21:31). Found on the way: with a and c only, an operating point with a forced put o at a rail
when the deck's vh differed by a fraction of a millivolt (an ideal vreg 10 mV low: the model
bench's df/dvreg deck did not run at ff_cold and ff_hot); a .nodeset was taken for a start
state (the phases bench's band search ran later sessions from the zero-current state); some
held decks at ff_hot, ss_cold and ff_cold found no averaged operating point (retries with the
shunt to ground at 3e9 and 1e9 ohm, then the vco deck's held state).

**Figures on the branch.** vco bench by hand (`SIGNOFF_CORNER=<c> python3 benches/vco.py
build/vco/<c>` in a worktree of commit 9afbb3a, 2026-12-22 16:11 to 16:35, load ~12 on 8
cores, 17 to 18 minutes a corner):

| corner | fmin GHz | fmax GHz | least overlap % | Kvco MHz/V | band for 3.05 GHz |
|---|---|---|---|---|---|
| tt | 2.1454 | 4.0941 | 52.67 | 603 | 19 |
| ss_hot | 2.0999 | 4.1413 | 22.76 | 396 | 19 |
| ss_cold | 2.0163 | 4.2455 | 36.23 | 610 | 20 |
| ff_cold | 2.0972 | 3.8369 | 69.89 | 875 | 22 |
| ff_hot | 2.2919 | 3.9043 | 62.63 | 568 | 18 |

Every range row met at the five locked corners (the crossings of R and C: docs/notes/ring-range-crossings.md) with the issue's 3 % margin, 2.4 GHz off band 0 and
3.6 GHz off band 31 in the band search's rule. Model bench by hand (commit 32e01a3, build in
/work/wt/m2, 16:45 to 17:05): tt bw 10.98 MHz, peaking 1.26 dB, jitter 2.57 ps, relock
0.068 us, 0 firings; ff_hot (which now has a band) 11.66 MHz, 1.23 dB, 2.52 ps, 0.136 us, 0;
ss_hot 11.29 MHz, 1.03 dB, 3.88 ps, **relock 39.0 us** (the mean over 8 noisy wakes leaves the
5 ps band at lock: the regulator's noise through 2.95 GHz/V of pushing gives 3.58 ps of the
3.88, review R6), 0 firings. Drift bench at tt (`python3 benches/drift.py`, 16:57 to 17:03):
the held band 19 drifts -59.1 to +206.6 MHz over -40 to 125 C and 0.665 to 0.735 V (the
landed ring: -321.0 to +213.0); at 25 C vdd alone moves it -59.1 / +42.9 MHz, since the current
follows vreg and the regulator's line regulation is not yet the issue's 0.1 V/V.

**Figures with the periodic start** (docs/notes/ring-sc-start.md). vco bench in a sign-off run
of the branch (`signoff run -j 8 signoff/pll.toml`, started 2026-12-22 21:49, load ~14 on 8
cores; 15.2 to 17.6 minutes a corner by the bench's own print):

| corner | fmin GHz | fmax GHz | least overlap % | Kvco MHz/V | band for 3.05 GHz |
|---|---|---|---|---|---|
| tt | 2.1396 | 4.0838 | 52.85 | 604 | 19 |
| ss_hot | 2.0906 | 4.1256 | 23.52 | 407 | 20 |
| ss_cold | 2.0080 | 4.2304 | 36.53 | 612 | 20 |
| ff_cold | 2.0935 | 3.8283 | 69.91 | 873 | 22 |
| ff_hot | 2.2932 | 3.9045 | 62.62 | 567 | 18 |

**The loop on it.** The main job on the branch (`make loop`, tt, commit 9afbb3a with the
comment-only ring commits after it, 2026-12-22 16:11 to 17:05) did not lock: the lock flag
low (the comparator 2 ones of 16 decisions in the judged window), TIE MAD 0.19 ps, +6.5 ppm,
step_err_pct 11.5, the ring starting +0.0891 % from the vco deck's frequency. Cause: every
transient started the reference from its averaged operating point, ~0.36 % of current above
the switches' periodic steady state, which the sink's 10 us gate filter then let into the ring
as a slow frequency ramp (docs/notes/ring-sc-start.md). With the periodic state as the start
(benches/spicelib.py sc_periodic_shift) the main job locks at tt (`make loop`, 20:54 to
21:27: TIE MAD 0.0735 ps, +2.87 ppm, 2.914 mW, step_err_pct 4.27); its start error
f_start_err_pct -0.0346 % is open (ring-sc-start.md). The figures at every corner: the
sign-off run that landed it (README).
