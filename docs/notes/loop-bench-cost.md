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
