# presc: its first stages stop the loop deck at steps above 3 ps

Seen 2026-12-20, tt, blocks from the snapshot build/loopbench/blocks-snap:
- `python3 benches/loop.py --blocks ... --tstop 150e-9 --window 50e-9` with a 6.5 ps largest
  step and the breakpoint windows of docs/notes/loop-timestep.md: "Timestep too small; time =
  4.78874e-08 ... cause unrecorded", 0.77 ns after the logic raised ring_en (47.12 ns); with
  `--rshunt` at 47.46 ns; at ff_cold with `--rshunt` at 47.92 ns.
- A deck of pll_core with ideal controls and ring_en rising at 2 ns (build/loopbench/rs,
  6.5 ps, windows): stopped at 3.569 ns, the node named xdtc.y2. A dump of every node shows
  what moved in the last accepted step: the prescaler's ck1 (0.50 -> 0.08 V), y1, n11, n13
  (stage 1) and ckb; the DTC was idle. The same deck with the prescaler's stand-in passes; with
  the prescaler at 4 and 5 ps it runs to its 12 ns stop (10 ns, 30 ring cycles, after the
  start).
- At ff_cold, the fastest corner, 5 and 4 ps are too much as well: the loop deck (`--rshunt`,
  windows) stopped at 48.55 ns (5 ps) and 48.05 ns (4 ps), 1.4 and 0.9 ns after ring_en
  (build/loopbench/s_ff_5p_r, s_ff_4p_r; no node dump taken, so the prescaler is the likely,
  not the shown, cause there). The old 3 ps cap ran past the ring's start at ff_cold.

**Cause.** The same as at the reference edge (docs/notes/loop-timestep.md): the input buffer
turns the ring's slow phase into a rail edge through two inverters and the first TSPC stage,
whose nodes then switch within a 6.5 ps step; ngspice's step control does not see it coming,
and Newton does not recover from a point caught inside those edges. Here no breakpoint can
help: the ring runs asynchronously to the reference.

**Fix, for now (bench):** the loop bench's largest step stays small outside the windows
(benches/loop.py's STEP). Open: a prescaler whose
first stage is not a cascade of fast edges off a slow input (or a cause found in the
simulator) would let the loop run at 6.5 ps, 50 steps a VCO cycle.

**Followed up 2026-12-20 (docs/notes/loop-step-newton.md).** Why no smaller step
recovers: ngspice's OSDI load evaluates BSIM-CMG at the last Newton iterate with no predictor
and no voltage limiting, and a retry after a failed attempt starts from the diverged iterate;
Gear (maxord 2) stops earlier than trap at 5, 6.5 and 8 ps (tt) and 5 ps (ff_cold), Backward
Euler before the ring starts. Node dumps of the ring-start deck (ring_en at 2 ns) show the
second buffer inverter's output ck1 caught mid-edge every time, with stage 1's stack nodes,
which carry only the 0.15 fF wire, kicked past the rails (n11 0.76 to 0.77 V, y1 -0.04 V).
0.5 fF on each of the twelve stack nodes (n11 .. n43) lets the ring-start deck run 12 ns at
6.5 ps (tt) and at 5 ps (ff_cold), where the committed block stops at 4.445 and 2.3675 ns; at
ff_cold 6.5 ps and tt 8 ps the deck still stops, on the output inverter's edge and then on
phload's and pmux's inverters off ph3 (the same structure in other blocks). A slower ck1
(second inverter 1+1 fins) stops at the same instant as the committed block.
**Fix (block):** the twelve stack capacitors (0.5 fF times cscale) are in blocks/presc.sp
(input devices unchanged; divide-by-16 checked at every corner from 1.0 to 8 GHz). In the loop
bench at 5 ps the deck now passes the ring's start at ff_cold too and stops 42 ns later on
pmux's output edge (docs/notes/loop-step-newton.md), so the bench's step stays 3 ps; minutes in
docs/notes/loop-bench-cost.md.
