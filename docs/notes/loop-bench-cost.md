# What the loop bench costs (review R4: 30 minutes a corner)

The loop bench (`benches/loop.py`) simulates blocks/pll_core.sp with every block as
transistors: 399 devices (ring 81, pmux 60, sscp 52, presc 42, sspd 32, cmp 30, dtc 27,
phload 26, vreg 23, outbuf 12, refbuf 8, lpf 6), the logic through d_cosim and its XSPICE
bridges; 0.9 us simulated (the last 100 reference periods judged), trap, one thread. Before
the loop it runs its own band search (vco.find_band, up to 14 short runs) and DTC trim
(dtc.find_gain) and verilates the logic: 2 to 3 minutes.

## Measured

| run (2026-12-20, tt) | largest step | simulated | minutes | time points |
|---|---|---|---|---|
| committed bench, clean-clone signoff run | 3 ps, no windows, rshunt | 0.9 us | 55 to 60 | - |
| `loop.py --blocks build/loopbench/blocks-snap --rtl build/loopbench/rtl-snap --band 21 --vtune 0.3362 --gain 132 --step 3e-12 --no-brk --tstop 150e-9` | 3 ps, no windows | 150 ns | 21.1 | 50 695 |
| the same with `--step 5e-12` (windows on) | 5 ps, windows every 5 ps | 150 ns | 17.6 | 41 958 |

The two 150 ns runs overlapped for most of their length on a machine loaded to 12 to 13 runnable processes on
8 cores (each ngspice got ~0.7 of a core); their ratio, 1.2, is the gain of the new step
scheme at 5 ps. Scaled to 0.9 us that is ~105 minutes under that load, and ~47 minutes from
the 55 to 60 of the committed bench: still over R4's 30, and 5 ps does not hold at ff_cold
(below). No full 0.9 us run with the windows was completed for this note.

## Where the time goes

With a 5 ps cap, about 1120 time points a reference period: ~340 in the two breakpoint windows
(docs/notes/loop-timestep.md) and ~720 at the cap elsewhere. The bench keeps 3 ps outside
the windows, because the prescaler stops the deck after the ring starts at 6.5 ps (tt) and at
4 and 5 ps (ff_cold) (docs/notes/presc-fast-edges.md): ~1190 points outside and ~340 inside,
by estimate ~15 % more than the old bench. With the prescaler fixed, 8 ps outside the windows
would make ~450 points there, ~800 a period, about half of the present count; the windows
could then be narrowed to the receiver's, the DTC's and the comparator's edges.

Accuracy of the 5 ps scheme against 3 ps (the two 150 ns runs above): refd rises 0.4 to
1.3 ps earlier (the 3 ps steps were late: docs/notes/loop-timestep.md), the ring's
crossings drift apart by 5.4 ps over the 53 ns after its start (about 100 ppm of frequency,
0.5 mV of vtune at 100 ns), and the held samples of the acquisition, taken on a steep slope,
differ by up to 114 mV. The lock figures at the end of a full run were not compared.

## Measured again, 2026-12-20 22:10 to 23:20

Blocks and logic from the snapshots build/helperL/blocks-snap and rtl-snap (22:02), band,
vtune and gain benched on the same snapshot (tt: 21, 0.3448 V, 132; ff_cold: 23, 0.3322 V,
109), `--tstop 150e-9 --window 50e-9`, breakpoint windows every 5 ps, trap, one thread; the
machine carried 5 to 6 runnable processes on 8 cores, so each run had a core. Minutes are the
bench's own (the logic's build included, ~0.5 minute; no band search or trim).

| corner | blocks | largest step | minutes | simulated ns a minute | time points |
|---|---|---|---|---|---|
| tt | committed | 3 ps | 23.4 | 6.4 | - |
| ff_cold (`--rshunt`) | committed | 3 ps | 20.9 | 7.2 | - |
| tt | presc with stack capacitors | 5 ps | 14.4 (transient 13.9) | 10.8 | 42 003 (3.7 iterations each) |
| ff_cold (`--rshunt`) | presc with stack capacitors | 5 ps | stopped at 89.42 ns after ~8.5 (pmux's output edge) | - | - |

The ring runs from 47 ns; before it the deck is cheaper. A 0.7 us run of the same tt deck at
3 ps, streaming its raw file (build/helperL/long_tt_3p, ngspice -b -r, started 22:17), made
8.6 ns a minute up to 52 ns and 5.3 to 6.9 after, depending on the machine's load; it had
483 ns after 68 minutes. So the committed bench needs 130 to 150 minutes for 0.9 us at tt and
100 to 116 for 0.7 us; at 5 ps (x1.6) 80 to 92 and 62 to 71. None is near R4's 30 minutes.

## When the loop settles (tt, that 0.7 us run)

The pump acts from ~80 ns; the output's frequency error against 12.2 x 250 MHz, per 16 ns:
+190 ppm at 64 ns (open loop), +460 at 96, +72 at 128, -9 at 160, -25 at 224, -13 at 320,
-5 at 368, within +-4 ppm from ~400 ns; the crossings' phase stays between 24 and 28 ps from
144 ns on. Fits over the windows at hand (to 483 ns): from 200 ns -11.1 ppm, from 250 ns
-8.3, from 300 ns -6.0, from 350 ns -4.4; TIE MAD under 1 ps in each. The bench's verdict
(10 ppm, 5 ps over the last 400 ns) would therefore hold at tt for a stop at 0.65 to 0.7 us,
with the frequency criterion, not the phase, setting it; 0.7 us has ~50 ns of margin in this
one run, 0.9 us ~250 ns. Other corners were run to 150 ns only (ff_cold: +990 ppm at 96 ns,
+32 at 128 ns, the same course).

## Why the step stays 3 ps

Where the time goes: the matrix load, that is the BSIM-CMG evaluations through OSDI, ~6.3 ms
a Newton iteration for the 399 devices; the KLU solver instead of Sparse saves ~3 % and
Gear does not hold a larger step (docs/notes/loop-step-newton.md). The step outside the
windows is the only large lever the bench has: 5 ps held at tt (150 ns), but at ff_cold it
stops on pmux's output edge 42 ns after the ring's start even with the prescaler's stack
capacitors, and 6.5 ps (ff_cold) and 8 ps (tt) stop in other blocks in the 12 ns ring-start
deck. So the bench keeps 3 ps.
A 5 ps step also moves the free-running ring against 3 ps: -110 to -150 ppm at tt, ~-230 ppm
at ff_cold (12 ns ring-start deck and the open-loop 16 ns of the loop runs), which the loop
takes up in vtune (~1 mV at tt); its lock figures at 5 ps were not compared over a full run.
