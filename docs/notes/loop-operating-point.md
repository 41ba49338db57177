# The whole transistor loop had no operating point

Seen: `python3 benches/loop.py` at tt, 2026-12-20, every block as transistors: "Transient op
failed, timestep too small" after dynamic gmin, true gmin and source stepping all failed.

Cause, found by swapping blocks for their ideal stand-ins one at a time in a 2 ns run: only
the prescaler does it. Its four TSPC divide-by-two stages hold dynamic nodes that have no DC
path while their clocks stand still (the ring is held by ring_en low at time zero), so the
Newton iteration has no unique solution, and the ideal stand-ins around it do not survive
gmin stepping either. The prescaler alone with a DC or sine clock converges; in the loop it
does not.

Fix (bench side, no change to a block): the loop deck sets `.option rshunt=1e10`, 10 Gohm from
every node to ground. With 1e12 the operating point still fails; with 1e10 it converges. The
shunts' time constants with the fF nodes are tens of microseconds, far longer than any
dynamic node's hold time, and they put at most 30 pA on vtune (0.3 V / 10 Gohm), which the
loop carries as an extra leak (about 3 mV/us on 10.6 pF, corrected by the pump every period).
The leakage row of standby (review R7) is not measured in this deck.
