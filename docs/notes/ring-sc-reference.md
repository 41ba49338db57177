# ring: a switched-capacitor bias in place of the Vgs/R reference (review R20)

Found 2026-12-21 (review R20) and fixed 2026-12-22 for pll:spec:range_low, range_high and
band_overlap. The ring's sink current was Vgs(Nr1)/Rr: it fell with R (+15 % at the hot
corners) and with temperature (Vgs of a subthreshold device, about -1 mV/K), so the hot
corners ran slow and the cold corners fast. At the specification's corners of 2026-12-21,
ff_hot reached 2.9336 GHz at most and ff_cold 2.7558 GHz at least; no band plan of 32 bands
with 55 MHz of fine span covers both.

**What the current has to follow.** A first set of runs held the ring's current with an ideal
source into the sink diode Nd (the landed ring otherwise; vco.run_points on five points: band 0
at 0.15 and 0.45 V, band 16 at 0.30 V, band 31 at 0.15 and 0.45 V; a copy of blocks/ with
`Iref vreg g {...}` in place of Nc6; 2026-12-22 15:00 to 15:20, all five corners):

| current into Nd | fmin (band 0, 0.15 V) over the corners | fmax (band 31, 0.45 V) over the corners |
|---|---|---|
| 63 uA * cscale (a switched capacitor's law) | 2.058 (ff_cold) .. 2.152 (ff_hot) GHz | 3.490 (ff_hot) .. 4.051 (ss_cold) GHz |
| 63 uA (no spread at all) | 1.873 (ss_cold) .. 2.369 (ff_hot) | 3.627 (ss_hot) .. 3.936 (ff_cold) |
| 63 uA / rscale (a flat voltage over R) | 1.782 (ss_hot) .. 2.605 (ff_cold) | 3.379 (ss_hot) .. 4.348 (ff_cold) |

A current proportional to cscale moves the bottom band by 4.5 % over the corners, against
46 % for V/R. The top band moves more (it is set by the devices' own capacitance, which does not
scale with cscale), but the range 2.328 to 3.708 GHz (3 % inside 2.4 and 3.6) then needs only
~7 % more current. A flat voltage over R needs a ratio of ~2.1 per corner, about twice the fine
span of the landed tuning path: not taken.

**The design.** blocks/ring.sp: Csc (ideal, cscale) is switched at refo's 250 MHz between a
and ground by Ns1 and Ns2 on non-overlapping phases made on vreg from refo; an amplifier (PMOS
pair Npa/Npb on a mirror, gain stage Nr3 into the master diode Nr4) holds a at vh = 0.3 vreg
(a ratio of ideal resistors, so rscale drops out), and the master Nr5 feeds a exactly
Csc * vh * fref (~70 uA at tt), which Nc6 copies into Nd and the sink copies 40x as before.
The ring has a new port, refo (after ring_en); blocks/pll_core.sp wires it to refbuf's refo.
vh follows vreg: the current is as flat as the regulator's output, and a slow vreg move moves
the current (I ~ vreg) behind the loop's dominant pole (o, ~4 kHz) and the sink's filter
(16 kHz); the fast pushing that the supply row uses is the ring core's as before.

**First cut's failure.** The amplifier's output drove c directly (the PMOS copies' gate). At
ff_hot c sits at vreg - Vsg(Nr5) ~0.28 V, 50 mV under the pair's tail node: the vh side ran
in triode and the operating point held a at 0.176 V against vh 0.160 V (10 % more current); at
ff_hot the operating point was not found at all. Fix: the pair drives the gain stage Nr3, which
sinks the diode-connected master Nr4, so c is set by the master's own density and the pair's
drains both sit at a mirror diode's level (a = vh within 0.1 mV at tt).

**Operating points.** Csc carries no DC current, so an operating point of the real switches is
the zero-current state. Wherever ngspice solves a DC state the benches use the switched
capacitor's averaged equivalent (the ring's "*sc-avg" line, 1/(Csc*fref)) in place of the
switches: benches/spicelib.py prepare() swaps it in for .op, .dc and .noise decks, and starts
every transient from .ic on a, o and c taken from the averaged deck's operating point (a deck
that states them already, the loop's and the detector's held state, keeps its own). A first
form took a and c only: with a forced, the amplifier's output o had no state of its own, and
in the model bench's df/dvreg deck (vreg an ideal source 10 mV under the regulator's, so vh
3 mV lower) the operating point put o at its rail; released, c rose to 0.34 V and the ring
did not run at ff_cold and ff_hot (2026-12-22 16:00). o, the loop's dominant node, is now
stated with them. At
ff_hot some held decks find no averaged operating point by gmin and source stepping (the same
deck converges with the shunt to ground at 3e9, 1e9 or 1e11 ohm instead of 1e10, or with
gminsteps = 0); spicelib then retries with rshunt = 3e9, then 1e9, and prints a note: at 1e9
the held sink gate gf moved 4 uV against 1e11 (~0.01 % of the sink current).

**Band plan.** With the current set by Csc, the bands grew 10 % (5.5 fF a unit, switches
scaled with them) so that each corner's span reaches both targets, Csc went to 1.8 pF for the
top at ff_cold, and the tuning resistor Rt from 23.5 to 18 kohm for the overlap at ss_hot,
where the tuning gain is least (R high, hot, slow). vco bench by hand (`SIGNOFF_CORNER=<c>
python3 benches/vco.py build/vco_d/<c>`, 2026-12-22 15:41 to 16:05, load ~8 on 8 cores):

| corner | fmin GHz | fmax GHz | least overlap % | Kvco MHz/V | band for 3.05 GHz |
|---|---|---|---|---|---|
| tt | 2.1893 | 4.0981 | 54.68 | 609 | 19 |
| ss_hot | 2.1458 | 4.1450 | 26.23 | 401 | 19 |
| ss_cold | 2.0626 | 4.2497 | 38.83 | 618 | 20 |
| ff_cold | 2.1367 | 3.8408 | 71.12 | 867 | 21 |
| ff_hot | see signoff/pending | | | | |

The tuning gain now spreads 401 to 867 MHz/V over the corners (it is still Vgs/Rt): the
pump-gain calibration absorbs it in the loop (model bench), and an R-free tuning path is left
open (signoff/pending budget-ring-kvco).
