# globalsampleclock

The sampling-clock PLL of a time-interleaved ADC on an ASAP7 mixed-signal die: a
fractional-N sub-sampling ring PLL that makes 2.4 to 3.6 GHz from a 250 MHz reference, at
0.7 V +-5 % and -40 to 125 C. A first-order accumulator selects one of the ring's eight
phases, so the digital-to-time converter (DTC) on the reference spans only the residue of one
phase step (DTC delay-range reduction); the sub-sampling detector stays linear in fractional
mode and no divider is dithered. Every block is a hand-written transistor subcircuit on the
kit's predictive low-threshold FinFETs; the logic is synthesisable SystemVerilog, co-simulated
in ngspice through d_cosim and Verilator, and taken through Yosys, OpenROAD and OpenSTA.

```
 ref 250 MHz          code[6:0] gain[7:0]           sel[2:0]
 50 ohm ─► refbuf ─► dtc ─ refd ─► sspd ◄─ mp/mn ─ pmux ◄─ ph0..ph7 ─┐
              │                     │ vsp/vsn                       │
              │                     ├─► cmp ─ cmpq ─► ctrl          ring ◄─ band[4:0], ring_en
              │                     └─► sscp ─► lpf ─ vtune ───────►│ ▲ vreg
              │              fup/fdn ─┘ pump_en   preset            │ └── vreg ◄─ vdd
              └ refo ─► ctrl (SystemVerilog, on refo's falling edge) ◄─ div16 ─ presc ◄─ ph0
                  lock, lol, register port          outbuf ◄─ ph0/ph4 ─► outp/outn (40 fF each)
```

## Results

Figures at the typical corner unless a corner is named; each names its run (2026-12-20 to 2026-12-23).
The full table of every row at every corner is what `make test` prints (signoff's
spec/table.md); rows not met yet are in `signoff/pending`, each with its reason.
"By hand" means the bench script run directly at that corner (`SIGNOFF_CORNER=<corner>
python3 benches/<bench>.py`), not through signoff.

| row (limit) | result | run |
|---|---|---|
| range_low (<= 2.4 GHz), range_high (>= 3.6 GHz) | met at the five locked corners with 3 % of margin (the issue's 2.328 and 3.708 GHz): fmin 2.1396 GHz tt, 2.0906 ss_hot, 2.0080 ss_cold, 2.0935 ff_cold, 2.2932 ff_hot; fmax 4.0838, 4.1256, 4.2306, 3.8283, 3.9045 GHz. The ring's current comes from a switched-capacitor reference clocked by refo (docs/notes/ring-sc-reference.md; the Vgs/R reference reached 2.9336 GHz at most at ff_hot). **Not at every crossing of R and C**: at ff_hot with R -15 % and C +15 % the lowest band reaches only 2.4495 GHz, missed (the project's row range_low_fast_crossing, pending after three attempts); range_high holds at every crossing (least 3.7177 GHz, ss_cold with R and C -15 %); band_overlap misses at ss_cold with R and C +15 % (17.94 %, band_overlap_slow_crossing) (docs/notes/ring-range-crossings.md) | clean-clone run of 2026-12-23 04:34 (commit 88496d6); the crossings: `signoff sim signoff/pll.toml vco --corner <c> --at rscale=<r> --at cscale=<k>`, 2026-12-23 23:08 to 2026-12-24 00:17 |
| band_overlap (>= 20 %) | met at the five locked corners: 52.85 % tt, 23.52 ss_hot (the least), 36.55 ss_cold, 69.91 ff_cold, 62.62 ff_hot; missed at the crossing ss_cold with R and C +15 %: 17.94 % (bands 30 and 31; row band_overlap_slow_crossing, pending) | same |
| poweron_start (the project's row in signoff/pll.toml, -3 to +3 %) | met at every corner: the ring at band 16 in the band search's first window after a supply ramp with no initial condition, ring_en at the reset VREG_WAIT, -0.023 % tt, -0.249 ss_hot, -0.095 ss_cold, -0.024 ff_cold, -0.013 ff_hot against its steady frequency; the search's rule finds bands 19, 20, 20, 22, 18; the ring's reference starts through its start-up device (docs/notes/ring-poweron-start.md) | `signoff sim signoff/pll.toml poweron --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`, 2026-12-23 23:12 to 23:32 |
| phase_steps (<= 1.5 ps, 10 seeds) | 0.653 ps tt, 1.003 ss_hot, 0.788 ss_cold, 0.497 ff_cold in 6.9 to 9.4 minutes a variant (every variant had stopped at the 15-minute guard before: one periodic start state a corner, docs/notes/phases-seed-start.md); **ff_hot no figure**: seed 6's start state is not found and its fallback runs its ring at ~5.4 GHz (signoff/pending phase_steps, docs/attempts/phase_steps.md) | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| dtc_range (>= 70 ps), dtc_inl (<= 1 ps), worst of 10 seeds | met at every corner: least range 87.536 ps (ff_cold, R and C low), worst INL 0.336 ps (ff_cold); tt 103.455 / 0.204, ss_hot 124.362 / 0.139, ss_cold 94.095 / 0.181, ff_hot 113.892 / 0.233 | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| lock_typical (locked = 1), lock | the loop started from the model's locked state: **locked at tt** (TIE MAD 0.0736 ps, +2.88 ppm over the 16 periods before the first phase step, lock flag up; `make loop` 2026-12-23 03:48 to 04:31 the same), **ss_cold** (0.119 ps, -9.05 ppm), **ff_cold** (0.052 ps, +1.53 ppm) **and ff_hot** (0.032 ps, -0.52 ppm; the clean-clone run before had stopped there at the timeline check: the watchdog read the held prescaler's own toggling as a lost reference, fixed in the logic, docs/notes/loop-ff-hot-timeline.md); **ss_hot not** (1.962 ps, -123.0 ppm, flag low). f_start_err_pct -0.0348 % tt, +0.0628 ss_hot, -0.0097 ss_cold, -0.0652 ff_cold, -0.0015 ff_hot (review R25, docs/notes/ring-sc-start.md) | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| power (<= 32 mW) | 2.91 mW at tt over the judged window of the locked loop (logic excluded); 2.72 ss_cold, 2.85 ff_cold, 3.44 ff_hot | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| model_agreement (<= 20 %) | met at every corner: step_err_pct 4.26 % tt, 10.65 ss_hot, 10.11 ss_cold, 8.71 ff_cold, 2.41 ff_hot: the output's response to a 10 ps reference step and to one beyond the detector's linear range, transistors against the model's run of the same start | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| bandwidth (8 to 16 MHz), peaking (<= 2 dB) | model, at the code the logic's calibration settles on: 10.52 MHz / 1.30 dB tt, 11.08 / 1.04 ss_hot, 13.17 / 1.14 ss_cold, **16.53** / 1.22 ff_cold (bandwidth unmet: the ring's tuning gain 873 MHz/V there), 15.16 / 1.05 ff_hot | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| jitter (<= 5 ps) | model: 2.64 ps tt, 3.69 ss_hot, 2.78 ss_cold, 1.95 ff_cold, 2.19 ff_hot; with wires doubled (jitter_2x, <= 5.5): 2.52, 3.57, 2.63, 1.93, 2.44 | same |
| supply_jitter (<= 15 ps p-p) | model: 2.59 ps tt, 2.39 ss_hot, 4.24 ss_cold, 1.95 ff_cold, 1.79 ff_hot | same |
| relock (<= 0.5 us) | model with per-period noise, the mean of 8 wakes at each of the five accumulator states, the worst state: 0.064 us tt, 0.160 ss_cold, 0.068 ff_cold, 0.132 ff_hot (ss_cold and ff_cold were 0.244 and 0.260 while the leakage bench read its retry's shunt, docs/notes/leakage-shunt-current.md); **31.39 us at ss_hot** (the regulator's noise through 3.0 GHz/V of pushing, review R6, docs/notes/ring-core-pushing.md) | same |
| frac_spur (<= -35 dBc, stretch) | model: -65.3 dBc tt, -67.4 ss_hot, -67.2 ss_cold, -64.5 ff_cold, -63.9 ff_hot; phase-step errors not yet in | same |
| model_assertions (0) | 0 at tt, ss_cold and ff_hot; **unmet**: 1024 at ss_hot (the lock assertion in the power-on run at N = 12.2), 20 at ff_cold (the calibration's bandwidth outside 8 to 16 MHz in all 20 seeds, see bandwidth) | same |
| logic_failures (0), logic_coverage (>= 90 %) | 0 failures (Verilator and Icarus, ~1.85 million checks each); 99.6 % of lines (542 of 544, with the watchdog's arming) | clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| flow_setup, flow_hold (>= 0 ns), flow_violations (0) | +0.0598 ns, +0.0284 ns, 0 (the whole logic) | same (11.5 minutes) |
| flow_power (stretch) | 0.7333 mW at 250 MHz | same |

The model's time-domain runs draw per-period noise from the budget's own spectra with fixed
seeds (review R21), and its detector, pump and comparator are benched at the loop's operating
point (review R23, in part). In the clean-clone run of 2026-12-23 the model bench took 16.0 to
18.6 minutes a variant against review R22's 10, the loop bench 34.0 to 38.3 by its own print
against 40 (signoff/pending model-time, ci-core-minutes). The clean-clone sign-off run: see
"CI" below.

![tuning](docs/plots/tuning.png) ![lock](docs/plots/lock.png) ![phase noise](docs/plots/phase_noise.png)

How the loop was brought up, block by block: docs/notes/loop-swaps.md. The datasheet with the
blocks' own figures: docs/datasheet.md. The review table: docs/review.md.

## Two commands

On a fresh machine of this kind (ngspice 45, Verilator, Icarus, Yosys, OpenROAD, OpenSTA and
the ASAP7 kit installed; Python 3 with numpy, scipy and matplotlib, which `.ci/run` installs):

    make loop     # the main job: the model at tt, then the closed transistor loop from its locked
                  # state, N = 12.2, with two reference phase steps (~394 ns; about 50 minutes)
    make test     # the tests: the whole sign-off run, then the project's own tests (.ci/run calls it)

`make logic` runs the logic's testbench alone, `make cosim` the d_cosim smoke test and
`make bench B=vco CORNER=tt` one bench at one corner.

## Sign-off

The project needs the machine's sign-off command, `signoff`: `signoff/pll.toml` includes the
specification's locked limits (`signoff/pll.limits.toml`, an exact copy of the locked file)
and adds the cells, benches and simulator settings. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open
list, `signoff/pending`, which CI prints: the rows not met yet, each with its reason, and the
benches, blocks and review findings not built yet.

## Layout of the tree

| folder | what |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block; `pll_core.sp` wires them (no cell) |
| `benches/` | the signoff benches (`loop.py`, `logic.sh`, `flow.sh`, ...), designers' checks, and `beh/`, the ideal stand-ins used to close the loop first |
| `rtl/`, `tb/` | the logic `gsc_ctrl` and its self-checking testbench |
| `model/` | real-number SystemVerilog block models around the real `gsc_ctrl`, and `budget.py` (bandwidth, peaking, jitter, spur) |
| `flow/` | Yosys, OpenROAD and OpenSTA set-up for the logic on ASAP7 cells |
| `signoff/` | configuration, locked limits, open list |
| `docs/` | conventions, review table (`review.md`), design notes (`notes/`), attempts |
| `tests/` | the project's own checks of its files |

## CI

`.ci/run` installs numpy, scipy, matplotlib and pytest in a venv, runs `make test` (the whole
sign-off run on every core, then the project's own tests) and prints `signoff/pending`.

The sign-off run schedules benches in the order of the limits' rows: vco, phases and dtc at
the five corners, then the loop at the five, the model at the five and again at wirex = 2
(jitter_2x, the one wire-load row of the locked limits of 2026-12-22), then the logic and the
flow. How the other margins move with wire loads doubled is the margin sweep's (`make
margins`, not built yet). The loop bench runs the model's stages and power-on, then 393.5 ns
of the whole transistor loop from the model's locked state with two phase steps.

Clean-clone run of this landing (`bash .ci/run` in a fresh clone with an empty HOME and
../shared beside it, started 2026-12-23 04:34 on commit 88496d6, 8 cores, nothing else
running): **3996 s (66.6 minutes)**, within the issue's 100 (CI stops at 120); `signoff lock`
passed; the last sign-off line was **`SIGNOFF OPEN pll (not signed off): 1 passed; open:
spec`** (16 of 21 spec items passed, every failure on the open list), exit 0, and the project's
own tests passed (90). Open: phase_steps (ff_hot: seed 6's start state), lock (ss_hot),
bandwidth (16.53 MHz at ff_cold), relock (31.39 us at ss_hot), model_assertions (1024 ss_hot,
20 ff_cold). Minutes a variant by the benches' own prints: loop 34.0 to 38.3, model 16.0 to
18.6 (wirex = 2: 16.0 to 17.2), vco 8.6 to 9.2, phases 6.9 to 9.4 (ff_hot 10.0 to its exit),
dtc 5.2 to 5.3 (from each run folder's first file to its last), logic 2.1, flow 11.5: ~472
core-minutes in all, over review R32's 300 (signoff/pending ci-core-minutes). The run before
(2026-12-22 23:21, commit c4c66df) took 89.1 minutes and ended SIGNOFF FAIL for want of
model_agreement's ff_hot row. The logic (the watchdog) changed in this landing; `make loop` ran
to its end on main before the run (tt, 2026-12-23 03:48 to 04:31, 42.4 minutes by its own print, locked: TIE MAD 0.0736 ps,
+2.88 ppm, step_err_pct 4.257; vtune held at 0.33739 V to the pump's start at ~107 ns and
within 0.3380 to 0.3393 V over 200 to 300 ns, the TIE within 0.3 ps (sd) there, both steps
followed).
