# The whole transistor loop had no operating point

Seen: `python3 benches/loop.py` at tt, 2026-12-20, every block as transistors: "Transient op
failed, timestep too small" after dynamic gmin, true gmin and source stepping all failed.

Cause, found by swapping blocks for their ideal stand-ins one at a time in a 2 ns run: only
the prescaler does it. Its four TSPC divide-by-two stages hold dynamic nodes that have no DC
path while their clocks stand still (the ring is held by ring_en low at time zero), so the
Newton iteration has no unique solution, and the ideal stand-ins around it do not survive
gmin stepping either.

First fix (bench side): `.option rshunt=1e10`, 10 Gohm from every node to ground. It put up
to 30 pA on vtune. The prescaler then set its own start state (an .ic on q1b..q4b inside
the subcircuit, docs/notes/presc-operating-point.md).

## Without the shunts, 2026-12-20

The loop deck no longer sets rshunt (`--rshunt` restores it for development runs).
- tt: the operating point converges without it (`python3 benches/loop.py --blocks
  build/loopbench/blocks-snap ...`, the transient went on to the ring's start).
- ff_cold: "Transient op failed" again; dynamic gmin, true gmin and source stepping fail.
  Bisected with stand-ins on the operating point alone (decks in build/loopbench/opff, band
  24, gain 109): all transistors fails; ring, vreg, lpf, presc and outbuf as stand-ins
  passes; ring and vreg as stand-ins alone still fails; lpf, presc and outbuf as stand-ins
  alone still fails; presc, ring and vreg as stand-ins passes. Two parts each leave a node
  without a solution at the cold corner, where leakage no longer picks one:
  1. the prescaler: with its clock held high, stage 1's x1 sees only off devices (its PMOS
     path is gated by the clock, its NMOS by q1b = 0). Fix: presc's .ic also sets x1..x4 to
     vdd, the state a stage holds after its clock's last low phase with qb = 0; with it and
     the ring and regulator as stand-ins the ff_cold operating point converges.
  2. the held ring with its regulator (docs/notes/ring-vreg-convergence.md: a mesh of large,
     nearly-off devices with positive feedback). Still open, in the ring and vreg blocks
     (not this bench's): with the prescaler fixed and every block as transistors the ff_cold
     operating point still fails.
