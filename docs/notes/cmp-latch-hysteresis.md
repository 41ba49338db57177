# cmp: decisions remembered the previous one, and a switched trim was not monotonic

Found 2026-12-20 while benching `blocks/cmp.sp` (threshold staircases, cclk at 1 GHz).

**Failure 1: hysteresis.** The threshold measured on an upward staircase moved by more than
2.5 mV after a +50 mV decision: an input 2.5 mV below the threshold still read 1.
**Cause.** The NAND set/reset latch hung directly on the StrongARM's x and y. A NAND input's
capacitance depends on the state of its gate (channel on or off), so the previous decision
loaded x and y unequally; at ~65 mV of input offset per fF of load imbalance on these ~3 fF
nodes that is millivolts. **Fix.** x and y drive a 1-fin inverter each, whose outputs are
low at the start of every evaluation whatever came before, into a NOR latch. Checked: +-0.1 mV
about the threshold decides 0,1,0,1,0,1.

**Failure 2: non-monotonic trim.** The first trim switched binary capacitors (0.02 fF unit)
onto y through PMOS switches: codes 15, 16, 17 gave +19, +1.2, +7.2 mV.
**Cause.** Each switched node carries its own 0.15 fF of wire load (conventions), 7.5 times the
unit, so turning a bit on added 0.15 fF plus its weight, and the step at the major carry
reversed. **Fix.** The trim capacitors are NMOS gates on y whose source/drain sit on the code
bits themselves: a low bit leaves the channel inverted (full gate capacitance), a high bit
turns it off. No switched internal node, no wire load per bit. x carries the same 31 fins
held in the code-16 state, so code 16 is balanced.

**Failure 3: the tail set the decision.** With a 16-fin tail, p and q discharged in ~10 ps and
the x/y capacitance mismatch, not the input, decided. A 4-fin tail integrates for ~30 ps.

**Open: trim step against trim range.** At the held common mode of ~0.575 V the step is
1.95 mV and the range +-32 mV at tt (1.5 to 3.0 mV, +-25 to +-47 mV over the corners;
`python3 benches/det_check.py`, 2026-12-20), so the trimmed residual is up to ~1 mV, not the
0.5 mV budget. Halving the step (more fixed load on x/y) halves the range, and the range is
what the loop needs: the trim has to bring the comparator's threshold onto the pump's zero
(the loop's lock point), which sits 1 to 29 mV from vsp = vsn over the corners at
vtune = 0.30 V (sscp's offset, docs/notes/sscp-pump-settling.md) on top of the comparator's
own mismatch (estimated 3 to 4 mV rms, 2.9 mV of it from the input pair; not benched with
seeds here). Five bits cannot give both; a sixth bit or a smaller pump offset
would.
