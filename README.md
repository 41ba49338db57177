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
spec/table.md); rows not met yet are in `signoff/pending`.

| row (limit) | result | run |
|---|---|---|
| range_low (<= 2.4 GHz), range_high (>= 3.6 GHz) | 2.127 to 3.818 GHz at tt; fmin at most 2.287 GHz (ff_hot); fmax 3.543 GHz at ff_cold: **range_high unmet there** (pending) | vco bench in `signoff run` (`make test`) on a clean clone, every corner, phases with their loop loads |
| band_overlap (>= 20 %) | 53.8 % tt, 30.7 % ss_cold (least) | same |
| lock_typical (locked = 1) | **locked = 1**: TIE MAD 0.108 ps, +0.89 ppm over the last 100 periods, lock_us 0.38 (58.8 min) | loop bench in `signoff run` (`make test`) on a clean clone, tt, 2026-12-20: whole transistor loop, logic by d_cosim |
| power (<= 32 mW) | 2.64 mW (loop with 40 fF a side on the output) | same run, last 400 ns |
| r2_violations (review R2) | 0 over 166 reference edges | same |
| logic_failures (0), logic_coverage (>= 90 %) | 0 failures; 98.6 % of lines | `bash benches/logic.sh`, by hand |
| flow_setup, flow_hold (>= 0 ns), flow_violations (0) | +0.054 ns, +0.029 ns, 0 | `bash benches/flow.sh` by hand (Yosys, OpenROAD, OpenSTA on ASAP7 cells) |
| flow_power (stretch) | 0.106 mW at 250 MHz | same |
| dtc_range (>= 70 ps), dtc_inl (<= 1 ps), worst of 10 seeds | 103.5 ps, 0.204 ps at tt (0.402 ps with wire loads doubled); 85.1 ps and 0.34 ps at the worst corners | `signoff sim signoff/pll.toml dtc --corner tt`; other corners `SIGNOFF_CORNER=<c> python3 benches/dtc.py` by hand |
| phase_steps, model rows | not built yet | pending |

![tuning](docs/plots/tuning.png) ![lock](docs/plots/lock.png)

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
| `flow/` | Yosys, OpenROAD and OpenSTA set-up for the logic on ASAP7 cells |
| `signoff/` | configuration, locked limits, open list |
| `docs/` | conventions, review table (`review.md`), design notes (`notes/`), attempts |
| `tests/` | the project's own checks of its files |
