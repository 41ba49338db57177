# presc: charge sharing in the TSPC output stage broke the count

Found 2026-12-20 while sizing `blocks/presc.sp` (scratch decks in /tmp/work_mux, tt).

**Failure.** The first cut used the textbook order in each flip-flop's third stage, the
y-gated NMOS next to qb and the clocked NMOS next to vss. At 2.0 GHz (tt) the divider counted
8, not 16; at ff_hot and ss_hot it counted anything from 0.7 to 8.
**Cause.** While the clock is low, y precharges high and turns the upper NMOS on, which joins
qb to the stack node below it; that node was emptied in the previous high phase. With 1-fin
devices and the 0.15 fF wire load on every net, the stack node is about a third of qb's
capacitance: a held-high qb fell from 0.70 to 0.53 V at each precharge, and the next stage,
clocked by qb, saw mid-rail levels and miscounted.
**Fix.** Swap the two NMOS of the third stage: the clocked device next to qb, the y-gated one
next to vss. Now qb meets the stack node only while the clock is high, and then either y
stays high (qb is being pulled low anyway) or y has fallen and qb was already low. The same
sizes then divide by 16 at 2.0, 3.05 and 4.2 GHz at all five corners, up to 8 GHz at ss_hot
and down to 1.0 GHz at ff_hot (`python3 benches/mux_check.py --only presc`, scratch sweeps).
