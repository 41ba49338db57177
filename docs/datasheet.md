# globalsampleclock: datasheet (second cut)

Fractional-N sub-sampling ring PLL, 2.4 to 3.6 GHz from 250 MHz, ASAP7 (predictive FinFET,
low threshold), 0.7 V +-5 %, -40 to 125 C. Pre-layout: every local net carries 0.15 fF (x2 in
the `_2x` rows). Every figure names the run that made it; "designer's check" figures come
from the blocks' own check scripts, not from signoff.

## Ports of the core (blocks/pll_core.sp)

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5 % |
| refin | in | reference, 0..vdd, through 50 ohm and a 100 fF pad |
| sel2..0, code6..0, gain7..0, band4..0, ofs4..0, pg2..0 | in | phase select, DTC code, DTC gain, capacitor band, comparator offset trim, pump-gain code (from the logic) |
| pump_en, fup, fdn, preset, ring_en, vreg_en | in | pump enable, helper up/down, filter preset, ring run, regulator on |
| refo, cmpq, div16 | out | squared reference (the logic's clock), comparator decision, VCO/16 |
| outp, outn | out | differential sampling clock, rail to rail, 40 fF a side; parked outp low, outn high while the ring is held (standby, start-up), no edge (held check of `python3 benches/mux_check.py --only outbuf`, tt, ff_cold, ss_cold, 2026-12-21) |

Register map of the logic (rtl/gsc_regs.sv; reads are registered: a read returns on the
fall of refo after reg_addr is set):

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | N_INT | [7:0] | 12 | integer part of N |
| 1 | N_FRAC | [15:0] | 13107 | fraction of N (N = 12.2) |
| 2 | CTRL | [6:0] | 0 | [0] enable [1] band_ovr [2] gain_ovr [3] ofs_ovr [4] open_loop [5] standby [6] pgain_ovr (the pump-gain code is PGAIN's, no calibration) |
| 3 | BAND | [4:0] | 16 | the band with band_ovr |
| 4 | GAIN | [7:0] | 128 | DTC gain with gain_ovr; the LMS starts here |
| 5 | OFS | [4:0] | 16 | offset trim with ofs_ovr; the offset loop starts here |
| 6 | START_OFS | [3:0] | 0 | ring start lag on wake, 1/16 VCO cycle a step |
| 7 | STATUS | read only | | [0] lock [1] lol [4:2] state [5] helper engaged [6] a write was refused (a bit above its register's field, LOCK_WIN below 4, or N out of 9.6 to 14.4: nothing changed; sticky until the next accepted write to that register, N_INT and N_FRAC counting as one) [7] band found [8] reference lost [9] gain at a rail [10] offset at a rail [13:11] pump-gain code in use [14] pump-gain calibration done [15] pump-gain code at a rail |
| 8 | PGAIN | [2:0] | 4 | pump-gain code: the calibration's start, or the code with pgain_ovr; a write reloads the code |
| 9 | VREG_WAIT | [15:0] | 512 | periods from vreg_en to the ring's start, 2.05 us at reset: the regulator settles in 0.56 to 1.20 us (wake bench) and, from power-on, the ring's reference 0.83 to 1.73 us after vreg_en (poweron bench) |
| 10 | LOCK_WIN | [3:0] | 10 | lock window 2^LOCK_WIN periods (4 to 15; below 4 refused). At 3.05 GHz a window of 16 passes a VCO up to 150 MHz off (9.6 cycles slipped in it) and fails every one from 284 MHz, and can pass the harmonic lock (N +- 1); a window of 32 passes up to 92 MHz (11.8 cycles), fails from 150 MHz and fails the harmonic; 1024 (reset): 2.0 and 2.5 MHz |
| 11 | LMS_CNT | [7:0] | 32 | accumulated LMS signs a gain step |
| 12 | OFS_CNT | [7:0] | 64 | accumulated comparator signs an offset step |
| 13 | HSTEP_WIN | [7:0] | 8 | units of 32 helper-pumped periods of one sign before a band step (0: none) |
| 14 | PG_LAG | [3:0] L1, [7:4] L2 | 200 (L1 8, L2 12) | pump-gain calibration: its two blocks of four lags after each step, L1..L1+3 (fewer than half of the decisions on the step's side: the code falls) and L2..L2+3 (more than half: it rises); a lag above 12 is refused |
| 15 | PG_DB | [7:0] | 0 | the calibration's dead band about half, in decisions of the 512 a block |

Refused writes: a write that would put N = N_INT + N_FRAC/65536 outside 9.6 to 14.4 (judged
against the other register's current value), that sets a bit above its register's field, or
that sets LOCK_WIN below 4 is refused: nothing changes (no reload of the gain, offset or
pump-gain loops either) and STATUS[6] rises. It stays up until the next accepted write to the
register refused last (N_INT and N_FRAC count as one); writes to STATUS are neither taken nor
refused (tb cases [refuse], logic bench, 2026-12-21).

Phase acquisition (rtl/gsc_phacq.sv, design review R22 and R24): each time the ring starts
(power-on, after the band search, on a wake from standby, after the reference returns) the
pump stays blanked for 16 periods (BLANK), and on falls 4, 6, .., 14 of them the logic moves
the accumulator by 1/4, 1/8, .. 1/128 VCO cycle against the comparator's sign (a late sample
lowers psi), so that the first pumped sample sits within 1/128 cycle (2.6 ps at 3.05 GHz) of
the crossing the accumulator expects, plus the drift of a ring off frequency (14 periods x
df/f_ref: 0.06 cycle at 1 MHz). The testbench's [phacq] case gives a worst 0.0126 cycle at
the first pumped sample over 20 start phases at N = 12.2, 9.6 and 14.4 and through 20 wakes
(logic bench, `bash benches/logic.sh`, 2026-12-21). START_OFS moves the start of that search
only.

Pump-gain calibration (rtl/gsc_pgcal.sv, review R12, its estimator redone for R21): after
each enable, and again after each band step (from the code in use), 4096 periods after lock
with the helper idle, the logic steps the sampling edge by +-8 ps (the accumulator's offset,
round(2.048 N) codes of 1/1024 cycle from the N registers: 8.14, 8.01, 7.87 ps at N = 9.6, 12.2,
14.4) 128 times, 16 periods each, and counts the comparator's decisions on each step's side at
lags L1..L1+3 (A) and L2..L2+3 (B), 512 a block. After a step the type-II loop's error crosses
zero at a lag t0 set by its bandwidth; a decision agrees with the step more often than not
exactly while t0 lies beyond its lag, whatever the noise, so noise moves the code by less than
a block, never past it. A below half: the loop is fast, the code falls; B above half: slow, it
rises; else done (also at a rail, STATUS[15], or when the direction reverses). A measurement
takes 2050 periods (8.2 us); the LMS, the offset loop and the lock window hold meanwhile and
for 256 periods after each measurement. A rerun on a vtune move of ~50 mV waits for the vtune
monitor of review R20 (not built). Settled code and bandwidth over 20 noise seeds a corner
(the model's runs with per-period noise drawn from the budget's spectra, from power-on at
N = 12.2; `SIGNOFF_CORNER=<c> python3 benches/model.py --rundir build/m13/<c> --reuse` on the
parameters of 2026-12-21 18:10, 2026-12-22 02:30):

| corner | codes (runs) | bandwidth, MHz: min to max (mean, sd) | outside 8 to 16 MHz |
|---|---|---|---|
| tt | 1 (4), 2 (16) | 10.36 to 13.55 (12.90, 1.26) | 0 of 20 |
| ss_hot | 4 (16), 5 (4) | 10.58 to 13.13 (11.09, 1.01) | 0 of 20 |
| ss_cold | 3 (12), 4 (6), 5 (1), 6 (1) | 10.52 to 14.28 (11.59, 1.42) | 0 of 20 |
| ff_cold | 0 (14), 1 (6) | 9.76 to 14.82 (12.11, 1.60) | 0 of 20 |

ff_hot is not in this table: on the Vgs/R ring of these runs it had no band for 3.05 GHz (with the switched-capacitor ring it has, band 18; not rerun here). The estimator that landed
first (agreements with the first decision after +-1/16-cycle steps) ended outside the window
in 78 of these 80 runs (docs/notes/model-noise-pgcal.md, docs/notes/pump-gain-calibration.md).

## Blocks

| block | devices | figure | value | run |
|---|---|---|---|---|
| ring + vreg | 112 + 27 | range, vtune 0.15..0.45 V | 2.1396 to 4.0838 GHz tt; over the five corners fmin 2.0080 to 2.2932, fmax 3.8283 to 4.2304 GHz | vco bench in a sign-off run of the switched-capacitor ring (`signoff run -j 8 signoff/pll.toml`, started 2026-12-22 21:49; phases with their loop loads) |
| ring + vreg | | least band overlap | 52.85 % tt, 23.52 % ss_hot (the least) | same run |
| ring + vreg | | range and overlap at the crossings of R and C (R and C each -15 % and +15 % at the four extreme corners) | fmin up to 2.4495 GHz at ff_hot with R -15 %, C +15 % (above 2.4: missed); fmax at least 3.7177 GHz (ss_cold, R and C -15 %); least overlap 17.94 % at ss_cold with R and C +15 % (missed); docs/notes/ring-range-crossings.md | `signoff sim signoff/pll.toml vco --corner <c> --at rscale=<r> --at cscale=<k>` on the ring with its start-up device, 2026-12-23 23:08 to 2026-12-24 00:17 |
| ring + vreg | | tuning gain near 3.05 GHz | 604 MHz/V tt, 407 ss_hot to 873 ff_cold | same run |
| ring + vreg + refbuf | | power-on: the ring at band 16 in the band search's first window after a supply ramp with no initial condition, ring_en at the reset VREG_WAIT, against its steady frequency (row poweron_start, -3 to +3 %); the band the search's rule finds | -0.023 % tt, -0.249 ss_hot, -0.095 ss_cold, -0.024 ff_cold, -0.013 ff_hot; bands 19, 20, 20, 22, 18; the sink's gate within 0.5 mV of steady 0.83 (ff_cold) to 1.73 us (ss_hot) after vreg_en | `signoff sim signoff/pll.toml poweron --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`, 2026-12-23 23:12 to 23:32 (docs/notes/ring-poweron-start.md) |
| ring | | sink current, running, at the 3.05 GHz band | 2.73 mA tt, 2.32 ff_cold to 3.00 ss_hot | a 0 V probe in series with Ncas in the vco bench's deck, by hand, 2026-12-22 20:45 to 22:01 |
| ring | | supply pushing df/dvreg at the 3.05 GHz band | 1.45 GHz/V tt, 3.01 ss_hot, 2.82 ss_cold, 0.55 ff_cold, 0.76 ff_hot (1.5 allowed: review R6 open; docs/notes/ring-core-pushing.md) | `vco.pushing` by hand on the switched-capacitor ring (before its periodic start), 2026-12-22 20:45 to 22:01 |
| vreg | | PSRR at 20 MHz with the ring running | 25.9 dB tt, 17.6 dB ss_hot | a check by hand on the Vgs/R ring, 2026-12-20 (not rerun on the switched-capacitor ring) |
| sspd | 32 | kT/C, one side | 0.287 mV tt, 0.36 mV ff_hot | `python3 benches/det_check.py`, 2026-12-20 |
| sspd | | pump pulse | 99.8 ps wide, 317 ps after refd, tt | same |
| cmp | 30 | decision time / trim step | 119 ps / 1.95 mV, tt | same |
| sscp | 133 | pump charge per volt over a 304 ps pulse, vtune 0.30 V, by pump-gain code | 19.9 / 33.1 / 53.5 / 103.6 fC/V at codes 0 / 2 / 4 / 7, tt; DC gm 76 to 396 uS tt, 43 to 140 ss_hot, 72 to 474 ff_cold (1.13 to 1.32x a code); the code leaves the output's offset charge as it is: null at 0.15 / 0.30 / 0.45 V +40 / +1.7 / -26 mV at code 0, +8 / +0.3 / -5 mV at code 7, tt | pump decks by hand on the landed block (docs/notes/sscp-pump-gain-code.md), 2026-12-21 |
| sscp + lpf + ring | 73 + 10 + 92 | vtune leakage in standby, 10 mismatch seeds | 48.2 pA worst, ff_hot (row 30 pA: unmet, review R7) | benches/leakage.py on a snapshot of this landing's blocks, ff_hot, 2026-12-21 |
| logic | 636 + 16 flip-flops, 820 um2 of cells at synthesis (2026-12-21) | setup / hold slack, violations | +0.0598 ns / +0.0284 ns, 0 (with the watchdog's arming) | flow bench in the clean-clone run of 2026-12-23 04:34 (commit 88496d6) |
| logic | | power at 250 MHz | 0.7333 mW | same |

## Loop

| figure | value | run |
|---|---|---|
| N, reference, output | 12.2 (N_INT 12, N_FRAC 13107), 250 MHz, 3.05 GHz | |
| loop filter | R 10 kohm, C1 10.6 pF, C2 0.44 pF (ideal, x rscale / cscale) | blocks/lpf.sp |
| pump gm | set by the 3-bit pump-gain code (a thermometer of degeneration branches), calibrated by the logic after lock; cascoded balanced copies that conduct all the time, their cascodes steering the current to vtune during the pulse; ~300 ps pulse timed by an ideal RC each reference period | blocks/sscp.sp, blocks/sspd.sp, rtl/gsc_pgcal.sv |
| pump-gain code and loop gain at N = 12.2 | code 2 tt, 7 ss_hot, 3 ff_hot, 2 ss_cold, 1 ff_cold (the logic's calibration); Kpd 1.61 / 1.98 / 1.56 / 1.53 / 1.58 uA/rad; Kpd*R*Kvco 8.31 / 7.92 / 8.19 / 8.59 / 9.46 MHz (3.45 to 12.57 before the code) | model bench by hand at each corner (`SIGNOFF_CORNER=<c> python3 benches/model.py --blocks <copy of this landing's blocks>`, build/lead/mA_<c>), 2026-12-21 09:38 to 10:08 |
| wake (R14) | vreg step 0.34 to 0.80 mV, start scatter 0.17 to 0.75 ps, frequency error under 1.5 MHz, over the five corners | `python3 benches/wake.py` by hand at each corner (docs/notes/wake-bench.md) |
| held-band drift (second review, case 1) | switched-capacitor ring, band 19 chosen and held at 25 C, 0.70 V, over -40 / 25 / 125 C x 0.665 / 0.70 / 0.735 V: -59.1 to +206.6 MHz (the Vgs/R ring: -321.0 to +213.0 MHz); at 25 C the supply alone -59.1 / +42.9 MHz (the current follows vreg; the regulator's line regulation not yet the issue's 0.1 V/V). Allowed: 54.7 MHz (the Vgs/R ring's fine span at 25 C; not recomputed). Unmet: the tracking path is not built | `SIGNOFF_CORNER=tt python3 benches/drift.py` on the branch scring before its periodic start state, tt, 2026-12-22 16:57 to 17:03 (docs/notes/ring-sc-reference.md) |
| start of the transistor loop | from the model's locked state at the bench's corner: band 19, DTC gain 132, offset trim 15, pump-gain code 2 through the registers (read back), vtune 0.33739 V where the vco deck runs the ring at 3.05 GHz with its 4 ps step's error (+220 ppm) taken out (the model's own vtune 0.33981 V); the ring starts -0.0346 % from that frequency (0.01 % allowed, review R25: open, docs/notes/ring-sc-start.md); its phase found in the 16 blanked periods; pump from 107 ns, lock flag from 299 ns | loop bench at tt (`make loop`) on the switched-capacitor ring, build/loop/tt, 2026-12-22 20:54 to 21:27 |
| locked loop, the 16 periods before the first phase step (to 301 ns) | TIE MAD 0.0735 ps, frequency error +2.87 ppm from edge counts; 10 of 16 comparator decisions high | same run |
| power of the loop (logic excluded) | 2.91 mW | same run, the judged window |
| response to reference phase steps (model agreement) | 10 ps at 301 ns, then 80.0 ps more at 341 ns (the benched characteristic linear to 60.0 ps): the output's response follows the model's run of the same start within 4.3 % of the first step and 1.9 % of the second | same run |
| the locked loop at the five corners | locked at tt, ff_cold and ff_hot (TIE MAD 0.1171 / 0.0488 / 0.0828 ps, +5.56 / +0.75 / +3.66 ppm, 2.91 / 2.85 / 3.44 mW); not at ss_cold (TIE-locked, 0.0569 ps, -0.31 ppm, lock flag after the judged window: docs/notes/loop-ss-cold-lock-flag.md) and ss_hot (1.989 ps, -124.9 ppm): open; model agreement 3.28 / 10.98 / 9.00 / 8.26 / 3.33 % (tt, ss_hot, ss_cold, ff_cold, ff_hot); ring start against the vco deck -0.0372 / +0.0643 / -0.0481 / -0.0666 / -0.0038 % | clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb) |
| sel/code/gain changes inside refo - 0.2 ns .. refd + 50 ps | 0 over 88 edges | same run |
| bench cost | 576 transistors, 393.5 ns at a 3 ps largest step; 33.4 minutes on one core of a loaded machine: the model's stages and power-on 10.3, vco points 1.2, the transient 21.8 (18.05 simulated ns a minute) | same run |

## Plots (generated by docs/plots/make_plots.py)

- `plots/tuning.png`: the 32 bands against vtune at tt, the switched-capacitor bias (the vco bench's table in the sign-off run of the branch started 2026-12-22 21:49; `python3 docs/plots/make_plots.py --vco <its command.log>`).
- `plots/lock.png`: vtune, the output's time-interval error through the lock transient and the responses to the two phase steps, transistors and model (`make loop` on the switched-capacitor ring, tt, build/loop/tt, 2026-12-22 20:54 to 21:27; `python3 docs/plots/make_plots.py --loop build/loop/tt`).
