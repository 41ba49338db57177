# Why no smaller step rescues the loop deck, and what Gear, KLU and the prescaler's stack nodes do

Runs of 2026-12-20, blocks and logic from the snapshot build/helperL/blocks-snap and
rtl-snap (22:02). The ring-start deck is build/helperL/rs/mk.py: pll_core.sp with every
block as transistors, ideal controls (tt: band 21, gain 132, vtune 0.3448 V; ff_cold: band 23,
gain 109, vtune 0.3322 V, from vco.find_band and dtc.find_gain on the same snapshot), ring_en
rising at 2 ns, the loop bench's breakpoint windows, 12 ns; ff_cold with `.option rshunt=1e10`
for the operating point (docs/notes/loop-cold-operating-point.md). One thread each.

## The mechanism

Every failure ends the same way: "Timestep too small" after the step was cut by 8 some 13
times, down to ~1e-23 s, with a node named that was idle at the time (refbuf's, the DTC's,
refin, vdd). A step of 1e-20 s from a converged point cannot fail to converge unless the
retry does not start from that point. As read in ngspice's source (imr/ngspice,
src/spicelib/devices/osdi/osdiload.c and src/spicelib/analysis/dctran.c; not traced in a
debugger), it does not for these devices: the OSDI load evaluates every BSIM-CMG instance at
CKTrhsOld, with no MODEINITPRED branch (the built-in MOS models predict their terminal
voltages from the state vector there) and nothing done with a model's $limit flag (marked
TODO in osdiload.c), where the built-ins limit each iteration's step (fetlim, pnjlim). After a
failed Newton attempt dctran.c cuts the step by 8 and retries without restoring CKTrhsOld,
which then holds the last, diverged iterate of the failed attempt; every retry starts from
it. Once the first attempt at the full step diverges, the run is lost.

The first attempt diverges when several nodes in series have to cross the rail inside one
step: the dump of the last accepted point always shows a buffer's output caught mid-edge
(the prescaler's ck1 at 0.19 .. 0.38 V, the DTC's or refbuf's inverters at the reference edge,
docs/notes/loop-timestep.md), with the stage behind it already kicked beyond a rail (x1 0.79 V,
n11 0.77 V at ff_cold, vdd 0.735 V).

## Gear, Backward Euler, KLU, chgtol (ring-start deck)

| corner | step | method | result |
|---|---|---|---|
| tt | 6.5 ps | trap | stops at 4.445 ns (2.4 ns after ring_en; ck1 0.48 -> 0.07 V in the last step) |
| tt | 5 ps | gear (maxord 2) | stops at 2.3275 ns (the ring's first edges) |
| tt | 6.5 ps | gear | stops at 2.326 ns |
| tt | 8 ps | gear | stops at 2.326 ns |
| tt | 6.5 ps | gear maxord 1 (BE) | stops at 0.813 ns (outbuf's edges, the ring still held) |
| ff_cold | 5 ps | gear | stops at 2.5225 ns |
| tt | 5 ps | trap | runs to 12 ns (3323 points, 69.8 s) |
| tt | 3 ps | trap, Sparse | runs (4881 points, 17608 iterations, 112.2 s) |
| tt | 3 ps | trap, KLU | runs (4881 points, 17605 iterations, 108.8 s; ring crossings equal to 0.02 ps) |
| ff_cold | 5 ps | trap | stops at 2.3675 ns (ck1 mid-edge) |
| ff_cold | 3 ps | trap | runs to 12 ns |
| tt | 6.5 ps | trap, chgtol 1e-18 | runs, at 620 points a ns (a 1.6 ps average step) |

Gear does not free the step: it stops earlier than trap at every step tried, at both corners.
Backward Euler stops before the ring starts. KLU gives the same time points and waveforms and
saves ~3 %: the matrix load (the BSIM-CMG evaluations, ~6.3 ms a Newton iteration for the
whole deck, 3.6 iterations a point at 3 ps) is the whole cost, the solve is not. chgtol is a
tolerance and was run only to see the step control: with the charges counted it takes
1.6 ps on average, slower than the 3 ps cap. Not used.

## The prescaler's stack nodes

The stack nodes of the TSPC stages (n11, n12, n13 in stage 1) carry only the 0.15 fF wire
and two small junctions, and the clock's overlap capacitance kicks them past the rails
(n11 0.76 V, y1 -0.04 V at tt). With 0.5 fF more on each (build/helperL/pv):

| variant | tt 6.5 ps | tt 8 ps | ff_cold 5 ps | ff_cold 6.5 ps |
|---|---|---|---|---|
| committed presc | stops 4.445 ns | - | stops 2.3675 ns | - |
| second buffer inverter 1+1 fins (ck1 slower) | stops 4.445 ns | - | - | - |
| +0.5 fF on n11, n12, n13 | runs 12 ns | - | - | - |
| +0.5 fF on n11..n13, x1, y1 | runs 12 ns | stops 6.678 ns (presc idle) | - | stops 2.437 ns (q3b, q4b, div16 edge) |
| +0.5 fF on all twelve stack nodes | runs 12 ns | stops 0.050 ns | runs 12 ns | stops 2.456 ns (div16 edge) |
| the same + 2 fF on div16 | - | - | - | stops 2.469 ns |

With 2 fF on div16 the last step's largest moves are in phload's copy of the prescaler's
input inverter on ph3 (a3 0.633 -> 0.176 V) and pmux's input inverter on ph3 (0.649 ->
0.232 V): the same structure (an inverter squaring a slow ring phase) in other blocks. So the
prescaler is the first, not the only, place where a step above 3 ps fails: the stack
capacitors move the failure at tt 6.5 ps past 12 ns but not at ff_cold, and 8 ps fails
elsewhere at tt.

In the loop bench (150 ns, windows every 5 ps) with the twelve stack capacitors: tt at 5 ps
runs to 150 ns (14.4 minutes); ff_cold at 5 ps (`--rshunt`) passes the ring's start and stops
at 89.42 ns, 42 ns later. The dump of that stop (build/helperL/ffdump, the same deck to 90 ns,
every node) shows pmux's output inverters (op -0.003 -> 0.079 -> 0.502 V, on 0.740 -> 0.319 V
in the last two steps), the sampler's inputs mp/mn behind them and the pump's switch drive
(sscp g, gb) moving most of the rail in one step: the prescaler is no longer the first to
stop the deck, pmux is. blocks/presc.sp now carries the stack capacitors, 0.5 fF times
cscale (the runs above had a fixed 0.5 fF); its divide-by-16 was checked with 0.5 fF at 2.0,
3.05 and 4.2 GHz at all five corners, 8 GHz at ss_hot and 1.0 GHz at ff_hot
(build/helperL/presc_div_capD.out); with cscale, at the slow corners where it is 1.15, it
divides at 8 GHz (ss_hot) and 4.2 GHz (ss_cold), and the ring-start deck runs at 5 ps
(ff_cold) and 6.5 ps (tt) again. The loop bench keeps its 3 ps step.

## What would fix it at the cause

The simulator, not the circuit: an OSDI load that restores the last accepted solution (or
predicts from the state vector) before a retry, or a compiled BSIM-CMG with voltage limiting.
Either is outside this project's files; with it, a failed step would be retried at a smaller
one as for the built-in models, and the largest step could be set by accuracy alone.
