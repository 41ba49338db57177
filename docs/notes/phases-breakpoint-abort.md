# phases bench: "Timestep too small" at a sel edge

Found 2026-12-20 with `python3 benches/phases.py --band 20,0.3433 --seeds 3 --validate` (tt).

**Failure.** The nominal run stopped at 13.985 ns: "Timestep too small; timestep = 5e-24:
trouble with node vsel2#branch", on the first edge of the settled windows.

**Cause.** As in dtc-bench-breakpoint-abort.md: the sel edges sat on round times (14 ns less
15 ps, windows 0.66 ns apart) and the 4 ps maximum step divided them, so ngspice arrived
1e-24 s short of the source's breakpoint.

**Fix.** The windows start at 4.0137 and 14.0213 ns, 0.6607 ns apart, with 30.3 ps edges, and
the maximum step is 3.93 ps, which divides none of them. The step is the vco bench's 4 ps
class: a crossing's time scatters by 0.019 ps rms at 3.93 .. 4 ps against 0.008 ps at 2 ps
(28 ns nominal runs, sel 0), and the mean delay moves by 0.09 ps, which is common to all
eight paths and cancels in the steps.

**Later (2026-12-21 evening).** The 3.93 ps step of this note proved too coarse once the ring
carried its mismatch: moving only vtune by 2 mV changed a seed's step errors by up to 0.36 ps;
at 2.93 ps they stay within 0.04 ps of a 1.97 ps run. The bench now runs at 2.93 ps
(docs/notes/phases-bench-cost.md).
