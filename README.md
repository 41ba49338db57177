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
| range_low (<= 2.4 GHz), range_high (>= 3.6 GHz) | 2.123 to 3.812 GHz at tt; fmin at most 2.286 GHz (ff_hot); fmax least 3.6035 GHz at ff_cold (3.5848 GHz with wire loads doubled: range_high_2x, a stretch row, missed) | vco bench in the clean-clone `signoff run`, 2026-12-20 18:01 (commit 3699a36), every corner, process-free regulator reference (R15) |
| band_overlap (>= 20 %) | 51.75 % tt, 28.64 % ss_cold (least) | same |
| phase_steps (<= 1.5 ps, 10 seeds) | 0.63 ps tt, 1.10 ps ss_hot, 0.72 ps ff_hot, on the mux before its RC output; not in the sign-off run yet (time) | `python3 benches/phases.py` by hand |
| dtc_range (>= 70 ps), dtc_inl (<= 1 ps), worst of 10 seeds | 103.5 ps, 0.204 ps at tt (0.402 ps with wire loads doubled); least range 85.1 ps (ff_hot), worst INL 0.342 ps (ff_cold), 0.549 ps at ff_cold with wire loads doubled | dtc bench in the same clean-clone run, every corner |
| lock_typical (locked = 1) | **no figure this session**: the loop bench timed out at tt after 95 minutes of ngspice (0.9 us unfinished); the previous session's blocks locked at tt (TIE MAD 0.108 ps) | loop bench in the clean-clone `signoff run`, 2026-12-20 18:01 (commit 3699a36) |
| power (<= 32 mW) | no figure this session (same time-out); 2.64 mW with the previous session's blocks | loop bench in `signoff run` |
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

    make loop     # the main job: the closed transistor loop at tt, N = 12.2, through signoff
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

Clean-clone run of 2026-12-20 (started 18:01 on commit 3699a36, `bash .ci/run` with an empty
HOME): not finished when this was written at 19:58 (the session ended at 20:19). By then the
vco and dtc benches had run at every corner, the logic bench gave 0 failures and 99.7 % line
coverage, the flow bench had overrun its 20 minutes on one core (fixed since: four threads,
60 minutes; the flow then gave +0.0614 / +0.0233 ns and 0 violations through `signoff sim
signoff/pll.toml flow --corner tt`, 25.5 minutes), the loop at ss_cold and ff_cold found no
operating point, and the loop at tt and ss_hot timed out after 95 minutes of ngspice. With the
loop's time-out now 85 minutes the run is expected to take about 105 minutes (not measured).
