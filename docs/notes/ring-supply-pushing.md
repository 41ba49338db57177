# ring: the first cuts were tuned by their supply

Found 2026-12-20 while sizing `blocks/ring.sp` (ideal vreg, tt, scratch decks in /tmp/work_ring).

**Failure 1: the tail did not set the frequency.** A pseudo-differential inverter ring with a
shared NMOS tail per stage ran 1.73 GHz at vreg 0.55 V and moved 5.6 GHz/V with vreg
(3.2 /V relative, the R6 failure); halving the tail current changed nothing.
**Cause.** A CMOS ring draws C*V*f, not a steady current: the tail only limits the peak of the
pull-down, the unstarved PMOS edges and the input devices set the delay.
**Fix.** A current-fed ring: all eight inverters between vreg and one node vsr that a sink
feeds, so the ring runs at whatever swing carries the set current (f ~ I / (C * swing)).

**Failure 2: the sink's output conductance.** With a plain NMOS sink at vsr ~0.2 V the ring
still moved 1.8 GHz/V (0.5 /V): ASAP7 lvt devices have gds/I ~0.5 /V at 0.2 V and 1..2 /V
below 0.15 V, from DIBL, and a longer channel hardly helps (0.45 /V at 168 nm).
**Fix.** A cascode (Ncas, 21 nm) on a deep-subthreshold sink (0.3 uA/fin, needs ~0.1 V), and
ring devices wide enough (450/1350 fins) that the ring's own swing leaves vsr ~0.19 V for the
pair. Measured (vreg +-5 mV about its regulated value, band nearest 3.05 GHz, vtune 0.30 V):
tt 0.92, ss_hot 1.48, ss_cold 1.30, ff_cold 1.40, ff_hot 0.48 GHz/V, against 1.5 GHz/V.
The margin shrinks fast below vreg ~0.53 V at ss_cold (1.5 GHz/V at 0.52 V, 2.3 at 0.50 V):
that is what fixes vreg's window at the slow corners (see vreg-balance-and-window.md).
