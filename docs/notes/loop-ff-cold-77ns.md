# The loop at ff_cold stopped with "timestep too small" at 77 ns

Seen in the clean-clone signoff run (loop bench, ff_cold, 3 ps cap, rshunt) and reproduced
2026-12-20 on a 100 ns run of the same deck (build/loopbench/ffrep: the loop deck of
`SIGNOFF_CORNER=ff_cold python3 benches/loop.py --blocks build/loopbench/blocks-snap --rtl
build/loopbench/rtl-snap --band 24 --vtune 0.30 --gain 109 --rshunt` with the old 3 ps cap and
no breakpoint windows): "Timestep too small; time = 7.7186e-08 ... cause unrecorded", the
same instant as in the signoff run.

**Cause.** 77.186 ns is 186 ps after the reference edge of 77 ns, and the last accepted
points show what was switching: the comparator clock cclk (0.09 -> 0.29 -> 0.52 V over the
last two 3 ps steps; sspd squares it from an RC with a 1-fin inverter) with the StrongARM's
x and y starting to move; refd, refo and the prescaler were still. It is the failure of
docs/notes/loop-timestep.md on another edge: a slow ramp squared by an inverter into a
regenerative latch, caught inside one step with no breakpoint near it. ff_cold has the
fastest edges, so the 3 ps cap that held at tt did not hold there.

**Fix.** The rising window of the loop bench's breakpoints (0.995 to 1.25 ns of each
reference period, docs/notes/loop-timestep.md) covers refd at every code and cclk ~60 ps after
it, so this edge is now taken in 0.5 to 2 ps steps. With the windows and the 3 ps cap the
same ff_cold deck (`--rshunt --step 3e-12 --tstop 100e-9 --window 40e-9`, build/loopbench/
s_ff_3p_r) ran to its 100 ns stop, past 77.19 ns (15.0 minutes). `--rshunt` is still needed
there for the operating point (docs/notes/loop-operating-point.md). At 4 and 5 ps outside
the windows ff_cold stopped instead at 48.05 and 48.55 ns, 0.9 and 1.4 ns after the ring's
start, most likely on the prescaler's edges (docs/notes/presc-fast-edges.md; no node dump).
