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

Figures at the typical corner unless a corner is named; each names its run (2026-12-20 and 2026-12-21).
The full table of every row at every corner is what `make test` prints (signoff's
spec/table.md); rows not met yet are in `signoff/pending`, each with its reason.
"By hand" means the bench script run directly at that corner (`SIGNOFF_CORNER=<corner>
python3 benches/<bench>.py`), not through signoff.

| row (limit) | result | run |
|---|---|---|
| range_low (<= 2.4 GHz), range_high (>= 3.6 GHz) | 2.122 to 3.811 GHz at tt; fmin at most 2.2858 GHz (ff_hot); fmax least 3.6022 GHz at ff_cold (a 0.06 % margin; 3.6023 before the output buffer's hold switches; 3.5846 GHz with wire loads doubled: range_high_2x, a stretch row, missed) | vco bench in the clean-clone sign-off runs of 2026-12-21 05:18 (commit b522c48) and 10:36 (commit e74b175, the same figures), every corner (fmax ff_cold; the other figures equal to the previous landing's run of 2026-12-21 00:03); tt's figures from `SIGNOFF_CORNER=tt python3 benches/vco.py` on the same blocks, 2026-12-20 23:43 |
| band_overlap (>= 20 %) | 53.02 % tt (by hand), 29.21 % ss_cold (least; 30.25 % with wire loads doubled) | same |
| phase_steps (<= 1.5 ps, 10 seeds) | 0.63 ps tt, 1.10 ps ss_hot, 0.72 ps ff_hot, on the mux before its RC output; not in the sign-off run yet (time) | `python3 benches/phases.py` by hand |
| dtc_range (>= 70 ps), dtc_inl (<= 1 ps), worst of 10 seeds | least range 85.147 ps (ff_hot), worst INL 0.342 ps (ff_cold); with wire loads doubled 86.461 ps and 0.549 ps | dtc bench in the same clean-clone runs, every corner |
| lock_typical (locked = 1), lock | **open**: under the sign-off run the loop bench's ngspice is stopped at 6 minutes (about 40 ns: the operating point and the start at every corner), so that the model bench's ten variants fit in CI's time; the deck needs 100 to 116 minutes for its 0.7 us at tt (docs/attempts/loop_time.md). ss_cold and ff_cold find their operating point and run without a step failure on this landing's blocks (6-minute runs by hand, build/s10/loop_<c>, 2026-12-21 04:50) | `make loop` (by hand at tt, about two hours); loop bench in `signoff run` |
| power (<= 32 mW) | open (the same stop); 2.64 mW over the last 50 ns of a 150 ns run at tt, before lock (helper's run, 5 ps step, ended 2026-12-20 22:55, docs/notes/loop-bench-cost.md) | `python3 benches/loop.py --tstop 150e-9 --window 50e-9 --step 5e-12` with a prescaler snapshot |
| bandwidth (8 to 16 MHz), peaking (<= 2 dB) | model, met at every corner: 11.96 MHz / 1.20 dB tt, 11.37 / 1.26 ss_hot, 11.84 / 1.52 ff_hot, 12.55 / 0.97 ss_cold, 13.75 / 1.11 ff_cold; the logic calibrates the pump's gain after lock (codes 2, 7, 3, 2, 1 at N = 12.2), so Kpd*R*Kvco sits at 7.92 to 9.46 MHz (3.45 to 12.57 before the code); at tt with wire loads doubled 12.96 MHz / 1.14 dB | model bench by hand at each corner on this landing's blocks (`SIGNOFF_CORNER=<c> python3 benches/model.py --blocks <copy of the blocks>`, build/lead/mA_<c>, 2026-12-21 09:38 to 10:08); tt and tt wirex=2 also by `signoff sim signoff/pll.toml model --corner tt` on the same tree, 10:12 to 10:36; every corner and variant again in the clean-clone sign-off run of this landing (`bash .ci/run`, 2026-12-21 10:36, commit e74b175), the same figures |
| jitter (<= 5 ps) | model, met at every corner: 2.17 ps tt (ring 1.76, vreg 1.23, pump 0.28 ps), 2.78 ss_hot (vreg 2.31), 2.20 ff_hot, 1.95 ss_cold, 1.97 ff_cold | same |
| supply_jitter (<= 15 ps p-p) | model: 1.64 ps tt, 2.01 ss_hot, 0.99 ff_hot, 3.50 ss_cold, 1.09 ff_cold | same |
| relock (<= 0.5 us) | model: 0.280 us tt, 0.292 ss_hot, 0.240 ff_hot, 0.340 ss_cold, 0.272 ff_cold | same |
| frac_spur (<= -35 dBc, stretch) | model: -90.5 dBc tt, -82.7 ss_cold (worst); phase-step errors not yet in | same |
| model_assertions (0) | 0 at tt, ss_hot and ff_hot (power-on locks at N = 9.6, 12.2 and 14.4, calibration included); **unmet**: 10,001 at ss_cold and ff_cold, the range assertion at N = 14.4 (3.6 GHz needs the top band there) | same |
| logic_failures (0), logic_coverage (>= 90 %) | 0 failures of 1,460,617 (Verilator) and 1,460,363 (Icarus) checks; 99.8 % of lines (the pump-gain calibration's cases included) | `SIGNOFF_DIR=build/lead/logic1 bash benches/logic.sh`, 2026-12-21 09:16; the same in the clean-clone sign-off run of this landing (2026-12-21 10:36, commit e74b175) |
| flow_setup, flow_hold (>= 0 ns), flow_violations (0) | +0.0603 ns, +0.0294 ns, 0 (the whole logic with the pump-gain calibration: 636 + 16 flip-flops, 820 um2 of cells, 30 % utilisation, clock leaves of 10) | `SIGNOFF_DIR=build/lead/flow3/run NUM_CORES=4 bash benches/flow.sh` on a copy of this landing's rtl/ and flow/, 2026-12-21 10:00 to 10:25 (Yosys, OpenROAD, OpenSTA on ASAP7 cells, four threads); the same figures in the clean-clone sign-off run of this landing (28.3 minutes) |
| flow_power (stretch) | 0.6337 mW at 250 MHz | same |

The model bench is in the sign-off run since 2026-12-21 (ten variants, ~20 minutes each); the
phases bench is built but not yet in it (CI's time; signoff/pending). The clean-clone
sign-off run: see "CI" below.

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
corners, then the loop at the five, the model at the five, then the wirex = 2 variants, then
the logic and the flow. The loop bench's ngspice is stopped at 6 minutes (benches/loop.py,
SIM_TIMEOUT_MIN; it was 35, which gave no loop figure either) so that the model bench's ten
variants fit in the run; the loop's rows stay open (signoff/pending, loop-time).

Clean-clone run of this landing (`bash .ci/run` in a fresh clone with an empty HOME, started
2026-12-21 10:36 on commit e74b175, 8 cores): **4903 s (81.7 minutes)** wall time, within the
100 minutes that review R16 asks (CI stops at 120): the model bench's ten variants took 19.5 to
23.1 minutes each, the flow 28.3 and started 53 minutes in. Last sign-off line `SIGNOFF OPEN
pll (not signed off): 1 passed; open: spec` (15 of 21 spec items passed), the project's tests
37 passed, exit 0. vco, dtc, logic and flow rows met at every corner where they run; the
model's bandwidth, peaking, jitter, supply jitter and relock met at every corner, with wire
loads doubled too (stretch rows: bandwidth 10.90 to 12.96 MHz, peaking 1.505 dB at most,
jitter 2.72 ps at most); model_assertions open at ss_cold and ff_cold (the top band);
range_high_2x (stretch) missed; the loop's operating point found at all six variants, each
stopped at 6 minutes. The model's figures equal the by-hand runs in the table. The previous
landing's run (2026-12-21 05:18, commit b522c48) took 108.6 minutes: the flow at 40 %
utilisation started 73 minutes in and took 32. The later commit changes only the README,
signoff/pending and docs.
