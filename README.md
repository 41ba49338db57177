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

Figures at the typical corner unless a corner is named; each names its run (2026-12-20 to 2026-12-24).
The full table of every row at every corner is what `make test` prints (signoff's
spec/table.md); rows not met yet are in `signoff/pending`, each with its reason.
"By hand" means the bench script run directly at that corner (`SIGNOFF_CORNER=<corner>
python3 benches/<bench>.py`), not through signoff.

| row (limit) | result | run |
|---|---|---|
| range_low (<= 2.4 GHz), range_high (>= 3.6 GHz) | met at the five locked corners with 3 % of margin (the issue's 2.328 and 3.708 GHz): fmin 2.1398 GHz tt, 2.0930 ss_hot, 2.0081 ss_cold, 2.0937 ff_cold, 2.2983 ff_hot; fmax 4.0841, 4.1296, 4.2306, 3.8286, 3.9118 GHz. The ring's current comes from a switched-capacitor reference clocked by refo (docs/notes/ring-sc-reference.md). **Not at every crossing of R and C**: at ff_hot with R -15 % and C +15 % the lowest band reaches only 2.4495 GHz, missed (the project's row range_low_fast_crossing, pending after three attempts); range_high holds at every crossing (least 3.7177 GHz, ss_cold with R and C -15 %) (docs/notes/ring-range-crossings.md) | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb); the other crossings: `signoff sim signoff/pll.toml vco --corner <c> --at rscale=<r> --at cscale=<k>`, 2026-12-23 23:08 to 2026-12-24 00:17 |
| band_overlap (>= 20 %) | met at the five locked corners: 52.84 % tt, 23.29 ss_hot (the least), 36.53 ss_cold, 69.92 ff_cold, 62.53 ff_hot; missed at the crossing ss_cold with R and C +15 %: 17.94 % (bands 30 and 31; row band_overlap_slow_crossing, pending) | same |
| poweron_start (the project's row in signoff/pll.toml, -3 to +3 %) | met at every corner: the ring at band 16 in the band search's first window after a supply ramp with no initial condition, ring_en at the reset VREG_WAIT, -0.023 % tt, -0.249 ss_hot, -0.095 ss_cold, -0.024 ff_cold, -0.013 ff_hot against its steady frequency; the search's rule finds bands 19, 20, 20, 22, 18; the ring's reference starts through its start-up device (docs/notes/ring-poweron-start.md) | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| phase_steps (<= 1.5 ps, 10 seeds) | 0.445 ps tt, 0.545 ss_hot, 0.515 ss_cold, 0.490 ff_cold in 7.7 to 11.4 minutes a variant; **ff_hot no figure**: the bench exits at seed 3, whose ring runs near 5 GHz (signoff/pending phase_steps, docs/attempts/phase_steps.md) | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| dtc_range (>= 70 ps), dtc_inl (<= 1 ps), worst of 10 seeds | met at every corner: least range 87.536 ps (ff_cold, R and C low), worst INL 0.336 ps (ff_cold); tt 103.455 / 0.204, ss_hot 124.362 / 0.139, ss_cold 94.095 / 0.181, ff_hot 113.892 / 0.233 | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| lock_typical (locked = 1), lock | the loop started from the model's locked state: **locked at tt** (TIE MAD 0.1171 ps, +5.56 ppm over the 16 periods before the first phase step, lock flag up; `make loop` 2026-12-23 23:07 to 23:51 the same, its waveforms read: docs/notes/ring-poweron-start.md), **ff_cold** (0.0488 ps, +0.75 ppm) **and ff_hot** (0.0828 ps, +3.66 ppm; the pump on time since the watchdog's arming, docs/notes/loop-ff-hot-start-burst.md); **ss_cold not** (TIE-locked, 0.0569 ps, -0.31 ppm, but the lock flag rose after the judged window: docs/notes/loop-ss-cold-lock-flag.md; it locked in the run of 2026-12-23 04:34); **ss_hot not** (1.989 ps, -124.9 ppm, flag low). f_start_err_pct -0.0372 % tt, +0.0643 ss_hot, -0.0481 ss_cold, -0.0666 ff_cold, -0.0038 ff_hot (review R25, docs/notes/ring-sc-start.md) | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| power (<= 32 mW) | 2.91 mW at tt over the judged window of the locked loop (logic excluded); 2.85 ff_cold, 3.44 ff_hot | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| model_agreement (<= 20 %) | met at every corner: step_err_pct 3.28 % tt, 10.98 ss_hot, 9.00 ss_cold, 8.26 ff_cold, 3.33 ff_hot: the output's response to a 10 ps reference step and to one beyond the detector's linear range, transistors against the model's run of the same start | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| bandwidth (8 to 16 MHz), peaking (<= 2 dB) | model, at the code the logic's calibration settles on: 10.56 MHz / 1.30 dB tt, 11.47 / 1.02 ss_hot, 13.09 / 1.15 ss_cold, **16.56** / 1.22 ff_cold (bandwidth unmet: the ring's tuning gain ~870 MHz/V there), 15.45 / 1.04 ff_hot | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| jitter (<= 5 ps) | model: 2.64 ps tt, 3.84 ss_hot, 2.79 ss_cold, 1.95 ff_cold, 2.16 ff_hot; with wires doubled (jitter_2x, <= 5.5): 2.52, 3.54, 2.66, 1.91, 2.20 | same |
| supply_jitter (<= 15 ps p-p) | model: 2.64 ps tt, 2.85 ss_hot, 4.25 ss_cold, 1.97 ff_cold, 1.78 ff_hot | same |
| relock (<= 0.5 us) | model with per-period noise, the mean of 8 wakes at each of the five accumulator states, the worst state: 0.064 us tt, 0.156 ss_cold, 0.068 ff_cold, 0.136 ff_hot; **39.02 us at ss_hot** (the regulator's noise through ~3.0 GHz/V of pushing, review R6, docs/notes/ring-core-pushing.md) | same |
| frac_spur (<= -35 dBc, stretch) | model: -65.3 dBc tt, -67.0 ss_hot, -67.0 ss_cold, -64.5 ff_cold, -64.2 ff_hot; phase-step errors not yet in | same |
| model_assertions (0) | 0 at tt, ss_hot, ss_cold and ff_hot; **unmet**: 20 at ff_cold (the calibration's bandwidth outside 8 to 16 MHz in all 20 seeds, see bandwidth) | same |
| logic_failures (0), logic_coverage (>= 90 %) | 0 failures (Verilator and Icarus, ~1.85 million checks each); 99.6 % of lines (546 of 548, with the watchdog's arming after four refo falls) | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| flow_setup, flow_hold (>= 0 ns), flow_violations (0) | +0.0463 ns, +0.0279 ns, 0 (the whole logic) | same |
| flow_power (stretch) | 0.8825 mW at 250 MHz (0.7333 in the run of 2026-12-23 04:34; the rise not looked into) | same |

The model's time-domain runs draw per-period noise from the budget's own spectra with fixed
seeds (review R21), and its detector, pump and comparator are benched at the loop's operating
point (review R23, in part). In the clean-clone run of 2026-12-24 00:22 the model bench took
14.1 to 21.4 minutes a variant against review R22's 10, the loop bench 35.6 to 38.8 by its own
print against 40 (signoff/pending model-time, ci-core-minutes). The clean-clone sign-off run: see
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
../shared beside it, started 2026-12-24 00:22 on commit 8f2a3eb, 8 cores, nothing else
running): **4647 s (77.5 minutes)**, within CI's 120; `signoff lock` passed; the last
sign-off line was **`SIGNOFF OPEN pll (not signed off): 1 passed; open: spec; not applicable:
logic, liberty, arcs, reference, rebuilt, goals, faults`** (17 of 24 spec items passed, every
failure on the open list), exit 0, and the project's own tests passed (95). Open: phase_steps
(ff_hot: seed 3), lock (ss_hot; ss_cold's flag late), bandwidth (16.556 MHz at ff_cold),
relock (39.02 us at ss_hot), model_assertions (20 at ff_cold), and the project's crossing rows
range_low_fast_crossing (2.4495 GHz) and band_overlap_slow_crossing (17.94 %). Minutes a
variant by the benches' own prints: loop 35.6 to 38.8, model 14.1 to 21.4 (with wirex = 2),
vco 9.5 to 10.7 (seven variants with the two crossings), phases 7.7 to 11.4, poweron 6.2 to
10.3, logic 2.2: ~560 core-minutes in all, over review R32's 300 (signoff/pending
ci-core-minutes). The ring and the logic (the watchdog) changed in this landing; `make loop`
ran to its end on the change before the run (tt, 2026-12-23 23:07 to 23:51, 43.1 minutes by
its own print, locked: TIE MAD 0.1171 ps, +5.56 ppm, step_err_pct 3.284; vtune held at
0.33702 V to the pump's start at 107 ns and within 0.3378 to 0.3392 V over 200 to 300 ns, the
TIE's mean -0.011 ps (sd 0.129) over 240 to 300 ns, both steps followed). After the run, a
commit changed only documents, the open list and two comment lines of rtl/gsc_watchdog.sv.
