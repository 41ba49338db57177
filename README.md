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

Figures at the typical corner unless a corner is named; each names its run (all 2026-12-20).
The full table of every row at every corner is what `make test` prints (signoff's
spec/table.md); rows not met yet are in `signoff/pending`, each with its reason.
"By hand" means the bench script run directly at that corner (`SIGNOFF_CORNER=<corner>
python3 benches/<bench>.py`), not through signoff.

| row (limit) | result | run |
|---|---|---|
| range_low (<= 2.4 GHz), range_high (>= 3.6 GHz) | 2.122 to 3.811 GHz at tt; fmin at most 2.286 GHz (ff_hot); fmax least 3.6023 GHz at ff_cold (a 0.06 % margin) | vco bench by hand at every corner on this landing's blocks (filtered ring bias), `SIGNOFF_CORNER=<c> python3 benches/vco.py`, 2026-12-20 23:43 to 23:54; the clean-clone sign-off run of the landing repeats them |
| band_overlap (>= 20 %) | 53.02 % tt, 29.21 % ss_cold (least) | same |
| phase_steps (<= 1.5 ps, 10 seeds) | 0.63 ps tt, 1.10 ps ss_hot, 0.72 ps ff_hot, on the mux before its RC output; not in the sign-off run yet (time) | `python3 benches/phases.py` by hand |
| dtc_range (>= 70 ps), dtc_inl (<= 1 ps), worst of 10 seeds | 103.5 ps, 0.204 ps at tt (0.402 ps with wire loads doubled); least range 85.1 ps (ff_hot), worst INL 0.342 ps (ff_cold), 0.549 ps at ff_cold with wire loads doubled | dtc bench in the same clean-clone run, every corner |
| lock_typical (locked = 1), lock | **open**: under the sign-off run the loop bench's ngspice is stopped at 35 minutes for CI's time, and the deck needs 100 to 116 minutes for its 0.7 us at tt (docs/attempts/loop_time.md); ss_cold and ff_cold now find their operating point (60 ns runs by hand, 2026-12-20) | `make loop` (by hand at tt, about two hours); loop bench in `signoff run` |
| power (<= 32 mW) | open (the same stop); 2.64 mW over the last 50 ns of a 150 ns run at tt, before lock (helper's run, 5 ps step, 2026-12-20 23:1x, docs/notes/loop-bench-cost.md) | `python3 benches/loop.py --tstop 150e-9 --window 50e-9 --step 5e-12` with a prescaler snapshot |
| bandwidth (8 to 16 MHz), peaking (<= 2 dB) | model: 4.50 MHz / 2.43 dB tt, 2.06 MHz / 4.90 dB ss_hot (unmet); detector bench's sampled loop: 10.7 MHz / 1.30 dB tt, 12.1 / 1.51 ff_hot, 4.3 / 2.58 ss_hot | `python3 benches/model.py` and `python3 benches/detector.py` by hand |
| jitter (<= 5 ps) | model: 10.2 ps tt, 21.7 ps ss_hot (unmet: the ring's current reference noise) | model bench by hand |
| supply_jitter (<= 15 ps p-p) | model: 1.34 ps tt, 1.55 ps ss_hot | same |
| relock (<= 0.5 us) | model: 0.484 us tt, 1.37 us ss_hot (unmet) | same |
| frac_spur (<= -35 dBc, stretch) | model: -97.0 dBc tt, -95.5 ss_hot (DTC INL and the LMS; phase-step errors not yet in) | same |
| logic_failures (0), logic_coverage (>= 90 %) | 0 failures over 650,136 checks; 99.7 % of lines | `bash benches/logic.sh` by hand |
| flow_setup, flow_hold (>= 0 ns), flow_violations (0) | +0.061 ns, +0.023 ns, 0 (the whole logic: 526 + 16 flip-flops, 659 um2 of cells) | `NUM_CORES=4 bash benches/flow.sh` by hand (Yosys, OpenROAD, OpenSTA on ASAP7 cells) |
| flow_power (stretch) | 0.559 mW at 250 MHz | same |

The model and phases benches are built but not yet in the sign-off run: with the loop bench at
55 to 65 minutes a corner they would take CI past its 100 minutes (signoff/pending). The
clean-clone sign-off run of this session: see "CI" below.

![tuning](docs/plots/tuning.png) ![lock](docs/plots/lock.png) ![phase noise](docs/plots/phase_noise.png)

How the loop was brought up, block by block: docs/notes/loop-swaps.md. The datasheet with the
blocks' own figures: docs/datasheet.md. The review table: docs/review.md.

## Two commands

On a fresh machine of this kind (ngspice 45, Verilator, Icarus, Yosys, OpenROAD, OpenSTA and
the ASAP7 kit installed; Python 3 with numpy, scipy and matplotlib, which `.ci/run` installs):

    make loop     # the main job: the closed transistor loop at tt, N = 12.2 (by hand, about two hours)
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

The sign-off run schedules benches in the order of the limits' rows: vco and dtc at the five
corners, then the loop at the five, then the wirex = 2 variants, then the logic and the flow.
The loop bench's ngspice is stopped at 35 minutes (benches/loop.py, SIM_TIMEOUT_MIN) so that
the whole run stays inside 100 minutes; its rows stay open (signoff/pending, loop-time).

Clean-clone runs: the previous landing attempt (2026-12-20 18:01, commit 3699a36, with the
loop's 85-minute time-out) did not end inside CI's 120 minutes (the loop at tt with doubled
wire loads started about 40 minutes in). This landing's run: see the closing lines below.
