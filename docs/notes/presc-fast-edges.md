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
