# phases and supply benches: over the budget of 6 minutes a corner (review R4, now R22)

Measured 2026-12-20 on the shared 8-core machine (load average 11 .. 13 from six helpers),
blocks as committed (HEAD 0fa0caf), one core a run, two of these runs at a time.

**Failure.** `SIGNOFF_CORNER=tt python3 benches/phases.py`: 13.6 minutes in its first form
(find_band 3.0, a 19.3 ns nominal run 2.2, ten seeds ~0.8 each) and 14.8 minutes in its final
0.66 ns-window form with one --validate seed; the final form (32.4 ns nominal run, 12.1 ns a
seed) 13.6 minutes at ff_hot and 14.9 at ss_hot with one --validate seed;
`python3 benches/supply.py`: 10.5 minutes at tt, 11.5 at ff_hot; against 6 minutes a corner
each (review R4, now R22).

**Cause.** A time step of the 244 ring-side transistors costs ~7 ms here (~7 us a device
evaluation, ~4 Newton iterations a step at 3.93 ps), so a simulated ns costs 2 .. 4 s, and
each operating point with the ring held ~5 s (gmin stepping). find_band alone runs 7 .. 9
single-point vco runs of 2.6 ns. The phases bench needs 32.4 ns nominal and 12.1 ns a seed
(settling every seed would take ~43 ns: phases-mux-bias-drift.md); the supply bench one 70 ns
transient of 314 transistors, which is one ripple period after a 20 ns start.

## The phases bench, 2026-12-21 (design review R22)

Measured 2026-12-21 21:22 .. 22:42 on the same machine (load average 5 .. 9 on 8 cores), the
blocks of HEAD 5340daf, unchanged in 9798666 (a copy in build/h2/blocks_snap, equal to blocks/
throughout), runs under build/h2/. Where the time went, by the bench's own stages and ngspice's `rusage all`:

- each operating point with the ring held: gmin stepping fails, source stepping converges,
  4.9 s a run (11 phases runs and 9 .. 14 band runs, each its own);
- vco.find_band: 9 single-point sessions of 4.75 ns at tt and at ss_hot (a warm-up point,
  then the point; up to 14): 1.2 minutes;
- the transient: ~1 ms a Newton iteration (the matrix load is 92 % of it), ~4 iterations a
  step at 3.93 ps; 4.5 at 5.87 ps and 5.3 at 7.71 ps, so a larger step gains less than its
  ratio (analysis time 1 : 0.79 : 0.67 over the same 4 ns), and 7.71 ps stopped with
  "Timestep too small" at 9.56 ns (xvreg.n1, tt).

**Found: the 3.93 ps step read the seeds' steps up to 0.36 ps off.** Two runs of the bench as
it stood that differ only in vtune by 2 mV (1.5 MHz) moved a seed's step errors by up to
0.36 ps (0.12 ps rms; the figure at tt read 0.42 or 0.60 ps), and two that differ in the
windows' start by 10 ps by up to 0.24 ps. The same pairs at smaller steps, and the corrected
seeds against the same seeds run settled at 1.97 ps (`--validate`), all of them before the
ring had its mismatch by hand (below):

| largest step | vtune 0.3469 against 0.3488 V (4 seeds, tt) | against the settled seeds (tt) |
|---|---|---|
| 3.93 ps | 0.36 ps (10 seeds; the figure 0.42 / 0.60) | 0.19 ps |
| 3.43 ps | 0.077 ps | - |
| 2.93 ps | 0.037 ps | 0.033 ps |
| 1.97 ps | 0.012 ps | 0.027 ps (the start's correction, below) |

A seed's step is a difference of two single crossings less the nominal's, and at 3.93 ps the
edges through the mux's RC output and the ring's edges are integrated differently wherever
the steps fall, by ~0.05 ps a crossing. Where phases-breakpoint-abort.md took the step's
0.09 ps for common to all eight paths, it holds for the nominal settled steps (averaged over
~6 crossings) and not for the seeds' single crossings. A straight line between two points
also read an RC-shaped edge's crossing up to ~0.03 ps off at 3.93 ps; the bench takes the
root of the cubic through the two points each side.

**Found: by hand, the ring and most of the regulator had no mismatch.** dtc.with_mismatch
appends `delvtrand=` at the end of each device line, and in the block files most device lines
end in a `$ reason` comment, which ngspice reads to the end of the line: outside signoff the
ring's 92 devices and 21 of vreg's 27 ran without their draw (pmux, presc, outbuf and phload
carry no such comments). Signoff's netlist ($SIGNOFF_NETLIST) has the comments taken off, so
its runs drew on every device: `signoff sim` at tt read 0.609 ps where the same bench by hand
read 0.523 ps, the same nominal to 0.001 ps and other seeds. Every figure of this bench by hand
before this change, the rows in signoff/pending among them, and every table above, holds the
mux's and the loads' mismatch (and 6 of vreg's devices) only. The bench now takes the comments off itself
(cells_text()); its draws then equal signoff's device for device (265 of 265). The same holds
for benches/leakage.py by hand (vreg, ring); dtc.py's own cells carry no such comments.

**Found: with the ring's mismatch, the short windows' correction does not hold.** Each seed's
short windows less the nominal's plus the nominal's settled ones assume that the start's drift
is the same in every seed. With the ring's and the regulator's mismatch each phase's held
level and running average move, and each mux input's bias then drifts by its own amount:
against the same seeds run settled (1.97 ps; seeds 1 and 3), windows from 2 ns read up to
0.37 ps off at tt and 0.58 ps at ss_hot (a ninth window repeating sel 0, to scale one common
drift a seed, had brought them within 0.07 ps before the ring had its mismatch); from 4 ns (the
bench as it stood) 0.27 ps at ss_hot; from 7 ns 0.21 ps; from 9 ns 0.05 ps at tt and 0.12 ps at
ss_hot, where the nominal's settled steps themselves moved by up to 0.07 ps between settled
windows from 14 and from 20 ns. The bench's windows start at 9 ns, eight of them (17.1 ns a
seed); the ninth window and its scale are gone.

**Fix (benches/phases.py, no block changed).** Before the ring had its mismatch by hand, each
change was measured as below (tt and ss_hot; "settled" is the largest difference of a step
from the same seed run settled at 1.97 ps, seeds 1 and 3 at ss_hot, 1 and 2 at tt):

| change | tt | ss_hot |
|---|---|---|
| the bench as it stood (3.93 ps, find_band, windows from 4 ns) | 4.93 min, 0.419 ps | 4.82 min, 0.764 ps |
| operating points from the previous run's (.nodeset): 4.9 -> 0.14 s each, the same solution within 0.09 mV; and band_search() (3 sessions here; 4 .. 5 with the vtune check added below) | 3.31 min, 0.602 ps | 3.08 min, 0.754 ps |
| the same band and vtune at 1.97 ps, find_band's vtune against band_search()'s (4 seeds) | 0.314 / 0.302 ps, steps within 0.012 | - |
| step 2.93 ps (4 seeds, against 1.97 ps) | steps within 0.019 ps | - |
| one edge a window, the same in every run (re-measured on the waves above) | no figure moved | no figure moved |

The band search then checks its vtune in the vco deck to 1 MHz: the quadratic alone left
ss_cold's ring at 3.0465 GHz. The 2.93 ps step runs the ring 0.5 .. 2.3 MHz above the vco
deck's 4 ps, so the nominal run must lie within 5 MHz. A seed's ring may run 1.1 % fast at the
nominal's vtune (ss_cold, seed 3: 324.1 against 327.7 ps) and its crossings 118 ps from the
nominal's by the last window, so each seed takes its crossing nearest the nominal's among those
of its own window.

The bench as it now stands (every device's draw, windows from 9 ns, 2.93 ps), ten seeds, three
runs at a time at a load of ~8 on 8 cores, 2026-12-21 22:29 .. 22:42: `signoff sim
build/h2/pll.toml phases --corner tt` (signoff/pll.toml with the phases [[bench]], in
build/h2/) for tt and tt at wirex 2, `SIGNOFF_CORNER=<corner> python3 benches/phases.py --dir
build/h2/final_<corner>` for the others (wirex 2 by hand too: SIGNOFF_WIREX=2):

| variant | band, vtune | ring (nominal run) | minutes (band, nominal, seeds) | step_err_ps |
|---|---|---|---|---|
| tt (signoff sim) | 21, 0.34646 V | 3.0505 GHz | 5.85 (0.74, 0.92, 4.20) | 0.497 |
| tt, wirex 2 (signoff sim) | 22, 0.25603 V | 3.0506 GHz | 5.65 (0.72, 0.86, 4.06) | 0.543 |
| tt, wirex 2 (by hand) | 22, 0.25603 V | 3.0506 GHz | 5.71 (0.69, 0.88, 4.14) | 0.543 |
| ss_hot | 31, 0.36441 V | 3.0523 GHz | 5.31 (0.58, 0.89, 3.83) | 0.992 |
| ss_cold | 15, 0.2429 V | 3.0510 GHz | 5.81 (0.64, 0.87, 4.30) | 0.652 |
| ff_cold | 7, 0.26833 V | 3.0504 GHz | 6.07 (0.72, 1.02, 4.33) | 0.392 |
| ff_hot | - | - | 0.50, exit 1 | "band search: 3.05 GHz is outside band 31 (2.7441 .. 2.9325 GHz at vtune 0.15 .. 0.45 V)" |

All within the row's 1.5 ps; ss_hot's worst is seed 5's step 7 -> 0. The minutes sit at the
budget (5.3 to 6.1 against 6): a run of ten seeds spends ~75 % in the seeds' 171 ns. What is
left, unmeasured here: a 3.43 ps step (~12 % less, steps within 0.08 ps instead of 0.04), or
windows from 8 ns (~0.5 minutes less, the start's error between the 7 and 9 ns figures above).

Not done, and why: all seeds in one ngspice session (.alter or a loop in .control) or one deck
a corner: once the operating point starts from the nominal's, a run's own start (ngspice,
OSDI, parsing) is ~0.05 s, so there is nothing left to share; a step above 2.93 ps: 3.43 ps
doubles the scatter for 12 % of the time; shorter windows, aligned to the crossings: the
seeds' crossings run up to 120 ps from the nominal's (ss_cold), so a window needs the margin
it has; windows before 9 ns: above.

The supply bench is as measured on 2026-12-20 above.
