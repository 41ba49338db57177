# rtl: pump-gain calibration from the loop's phase-step response (reviews R12, R21)

Added 2026-12-21 (R12: rtl/gsc_pgcal.sv; gsc_ctrl, gsc_regs, gsc_accum, gsc_lockdet changed).
Estimator, step and rerun redone 2026-12-22 for review R21 (gsc_pgcal, gsc_accum, gsc_ctrl,
gsc_regs, tb/tb_gsc_ctrl.sv).

**Why a calibration.** The loop gain Kpd*R*Kvco spreads 3.6x over the corners (3.45 MHz/rad at
ss_hot to 12.57 at ff_cold) against +-20 %. The pump takes a 3-bit code pgain (a thermometer of
degeneration branches: 1.13 to 1.32x a code; docs/notes/sscp-pump-gain-code.md); the logic
sets the code after lock from the loop's own response, so no bench constant of Kpd or Kvco
enters it.

## The landed estimator and its bias (R21)

The first method (2026-12-21) stepped a phase offset of 1/16 VCO cycle, +D, -D, ... (16 steps
of 32 periods) and scored, for each step, the decisions among the 32 from the first one on that
equalled the first one (S, 16..512); S above PG_HI raised the code, below PG_LO lowered it.
After the error's zero crossing t0 the decisions read an undershoot of about 2 ps (0.6 to 1 ps
at an 8 ps step) against the loop's sampled noise, so each later decision agreed with the first
one by chance about half the time instead of rarely: S rose with the noise, and the code
settled high. Three more faults: the step, 1/16 cycle, was 20.5 ps at N = 12.2 and 26 ps at
N = 9.6, beyond tt's ~21 ps linear range of the detector; the step's size in time followed N;
and the calibration ran once, while Kvco moves +-20 to 25 % across vtune and a band step moves
it further.

Measured on the landed RTL (HEAD 2bbfac2, tb's discrete loop, the tb's own window 300 to 340,
from code 4, fixed LCG seeds 1 to 10; build/r21/landed/sweep.sh, Verilator, 2026-12-22 01:33):

| plant (Kp at code 4) | noise 0.002 cycle (0.66 ps) | noise 0.0061 cycle (2.0 ps) |
|---|---|---|
| slow, 0.086 | code 6 in 10 of 10 (S at 6: 317 to 327) | code 7 in 4 of 10, 6 in 6 (S at 6: 334 to 357) |
| fast, 0.171 | code 2 in 10 of 10 | code 3 in 9 of 10, 2 in 1 |

The same plant, one code high at 2 ps in 13 of 20 runs.

## The method now

**Step.** gsc_accum adds D = 8 ps to the sampling edge while poff is high, as a whole number of
codes of 1/1024 cycle computed from the N registers: offq = round(2.048 N) =
round(65536 N * 131 / 2^22), registered on each fall. 20 codes at N = 9.6 (8.14 ps), 25 at 12.2
(8.01 ps), 29 at 14.4 (7.87 ps): 8 ps within half a code at every N, inside the detector's
linear range at every corner. The offset goes into the rounded q, not into psi, so the fraction
runs on and the offset leaves when poff falls.

**Estimator.** M = 64 steps of W = 16 periods, +D on the even ones, ending at poff = 0. At lag
L after a step of sign s (L = 0 the first sample on the new offset) the comparator reads
sign(e(L) + n), so P(decision = s) > 1/2 exactly when the mean error s e(L) > 0, whatever the
(symmetric) noise: noise pulls the probability towards 1/2 and never across it. gsc_pgcal
counts the decisions equal to the step's sign over the 64 steps in two blocks of four lags,
A at L1 .. L1 + 3 and B at L2 .. L2 + 3 (256 decisions each, half 128):

    A < 128 - DB   the error has crossed within block A: fast, code - 1
    B > 128 + DB   still on the step's side in block B: slow, code + 1
    both, neither  done

L1 = 7, L2 = 12, DB = 0 at reset (PG_LAG = 199, PG_DB = 0; the addresses of the old PG_LO and
PG_HI). A block of four lags rather than one: a loop far too fast (t0 of 3 or 4 periods)
rings out its undershoot by lag 8, and a single lag there reads a tie; with every lag of a
block past t0 every term is below 1/2, so the block's decision point lies inside its four lags
whatever the noise. The +D and -D steps come in equal numbers, so a comparator offset cancels
to first order. No dead band at reset: the undershoot reads P ~ 0.36 to 0.44 at best, and a
dead band of a few counts took the fast side's power (the monte carlo below from code 4: DB 4,
18 of 20 runs at tt within 8 to 16 MHz; DB 8, 15 of 20 at tt and 18 of 20 at ff_cold; DB 0,
20 of 20 at each corner; build/r21/pgmap.py 64 7 12 <DB> 20 16 0,4,7 4, 2026-12-22 01:38); a tie
moves the code by one across a block, which the span between the blocks takes (a ratio of
about 1.6 in t0 against a code step of 1.13 to 1.32), and the reversal stop ends any ping-pong.
The walk, the rails, the reversal stop, the start wait (4096 periods of loop_on, lock and a
silent helper), the settle (256 periods), the holds of the LMS, the offset loop and the lock
window, pgain_ovr, the loads and the clear are the landed ones. A measurement now takes 1026
periods (4.1 us).

**Rerun.** A band step (any change of the band output from one fall to the next: a BAND write
under band_ovr, the helper's step, a new search result) sends the calibration back to its start
wait with the code in use (not PGAIN), done and rail cleared; it measures again once the loop
has held lock without the helper for 4096 periods. The vtune-move trigger of R21 (~50 mV) needs
review R20's vtune monitor, which is not built: gsc_pgcal has the input vt_move, tied low in
gsc_ctrl. No periodic rerun.

**Lags from the model's loop.** model/budget.py's sampled loop (its Loop class, Kvco where the
logic locked) on copies of the model bench's params.json (/work/main/build/final/model_<corner>,
run of 2026-12-21 18:10 on an earlier tree), the pump's charge scaled by pgain_scale[code]
(benched, relative to code 2), was stepped with the calibration's sequence, 8 ps, W = 16
(build/r21/pgmap.py 64 7 12 0 20 16 0,4,7 4, 2026-12-22 01:36). Bandwidth (MHz) and the lag at
which the mean of s e over the 64 steps first falls below zero (t0; "-" none within 16):

| corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 8.0 / - | 10.4 / 13 | 13.5 / 10 | 17.7 / 8 | 22.9 / 6 | 28.9 / 5 | 35.6 / 4 | 42.6 / 3 |
| ss_hot | 4.4 / - | 5.4 / - | 6.8 / - | 8.5 / - | 10.6 / 13 | 13.1 / 10 | 16.0 / 8 | 19.0 / 7 |
| ss_cold | 5.4 / - | 6.7 / - | 8.3 / - | 10.5 / 13 | 13.4 / 10 | 17.0 / 8 | 21.5 / 6 | 26.4 / 5 |
| ff_cold | 11.2 / 12 | 14.7 / 9 | 19.7 / 7 | 26.5 / 5 | 35.4 / 4 | 46.3 / 3 | 59.4 / 2 | 75.5 / 2 |

t0 * bw is 110 to 140 MHz periods at every corner, so the blocks at 7 and 12 put the stop at
t0 of about 8.5 to 13.5 periods, 9 to 14 MHz. The same script ran the whole walk on that loop
with 2 ps rms of white noise at the sampler (in the comparator's input and the pump's),
20 seeds a corner from each start code:

| corner | from code 0 | from code 4 | from code 7 |
|---|---|---|---|
| tt | 1 (17), 2 (3): 10.4 to 13.5 MHz | 2 (20): 13.5 | 2 (14), 7 (6): 42.6 in 6 |
| ss_hot | 4 (17), 5 (3): 10.6 to 13.1 | 4 (16), 5 (4) | 5 (15), 6 (5): to 16.0 |
| ss_cold | 3 (19), 4 (1): 10.5 to 13.4 | 4 (20): 13.4 | 4 (20) |
| ff_cold | 0 (20): 11.2 | 0 (6), 1 (14): 11.2 to 14.7 | 0 (3), 1 (6), 5 to 7 (11) |

From codes 0 and 4 (the reset code) all 160 runs settled within 8.0 to 16.0 MHz. From code 7
they did not at tt (6 of 20 stayed at 42.6 MHz) and ff_cold (11 of 20 ended at 46 to 75 MHz):
loops above ~40 MHz ring out their undershoot within the first block and read a tie there.
A rerun starts from a calibrated code, one code or so from its new target, and the reset code is
4; a PGAIN write of 6 or 7 before the calibration at a fast corner is the case that fails.
The monte carlo is the script's linear loop with white noise, not the model bench with its
noise sources (the model bench's own >= 20 seeds a corner is that bench's work).

**In the model bench's loop.** The model (model/gsc_model.sv: the real gsc_ctrl around the
benched blocks' models, with little noise in its time steps) run on copies of the same
params.json, with this RTL and with the landed one (commit 2bbfac2), at N = 12.2
(`SIGNOFF_CORNER=<corner> python benches/model.py --rundir build/r21/m_<corner> --reuse`, and
from a copy of 2bbfac2 into build/r21/L_<corner>; 2026-12-22 01:39 to 01:45; ff_cold's landed
figure is the earlier tree's final run): the code and budget.py's bandwidth

| corner | landed | this estimator |
|---|---|---|
| tt | 2, 13.5 MHz | 2, 13.5 MHz |
| ss_hot | 5, 13.1 | 4, 10.6 |
| ss_cold | 3, 10.5 | 4, 13.4 |
| ff_cold | 0, 11.2 (earlier tree) | 1, 14.7 |

(at N = 9.6 and 14.4 the codes were tt 3 and 2, ss_hot 5 at 9.6, ss_cold 4 and 3, ff_cold 0 at
14.4; ss_hot at 14.4 and ff_cold at 9.6 did not lock, with either RTL, and kept the reset code
4). The assertion counts of the two RTLs were the same at each corner (tt 0; ss_hot 59022,
ss_cold 10001 and ff_cold 20002, all from the band search at a rail at one N, as in the earlier
final runs): the calibration changed none of them.

## Testbench (tb/tb_gsc_ctrl.sv, `[pgcal]`)

A discrete type-II loop stands for the benched one: e = x + off + n (off: the accumulator's
sel/code offset read from sel, code and psi; n 0.002 cycle rms, fixed seed), f -= Ki e,
x += f - Kp e, Kp = k 9 g(pgain), Ki = Kp^2/5, g(c) = 1/(9 + 3 (7 - c)); cmpq =
e > (ofs - 16) * C_STEP. The bar of each walk: the code it stops on must be one whose
noise-free crossing lag (lp_t0, the tb's own run of the plant through the calibration's
sequence) lies within L1 .. L2 + 3 = 7 .. 15. Cases: slow (Kp 0.14 at code 4); a band step
once done with the plant's gain 1.5x (rerun from the code in use, down one); a second enable
(from PGAIN); the slow plant and a fast one (Kp 0.35 at 4) with the noise at 0.0061 cycle
(2 ps, R21's figure); fast with standby while measuring (dropped, code kept, run again after
the wake); standby and wake once done (code kept, no new measurement); top rail (6 -> 7, rail)
and bottom rail (1 -> 0, rail); the reversal stop with both blocks at lags 9 .. 12 (PG_LAG
0x99), slow at 6 and fast at 7; pgain_ovr (code held, a write taken at once, a band step
starts nothing); the step at N = 9.6, 12.2, 14.4 in ps. Always on: the sel/code offset equals
round(2.048 N) codes when poff was high on the fall before and 0 else, poff is 0 outside
measuring, gain, ofs and lock do not move and the LMS and offset-loop enables are low while
measuring, and each step's lag-0 read is of the first sample on the new offset. Registers:
PG_LAG and PG_DB reset and read-back, a lag above 12 refused.

The same plants as the landed table, and the tb's two, on the new RTL over seeds 1 to 10
(build/r21/newh/sweep.sh, the branch's tb with one walk from code 4 a run, Verilator,
2026-12-22 01:39); the code, and in brackets the plant's crossing lag at that code:

| plant (Kp at code 4) | noise 0.002 cycle | noise 0.0061 cycle (2 ps) |
|---|---|---|
| 0.086 (landed slow) | 7 (t0 15) in 10 | 7 (t0 15) in 10 |
| 0.171 (landed fast) | 5 (t0 12) in 10 | 5 in 7, 4 (t0 15) in 3 |
| 0.14 (tb slow) | 6 (t0 12) in 10 | 6 in 10 |
| 0.35 (tb fast) | 2 (t0 9) in 7, 1 (t0 10) in 3 | 2 in 7, 1 in 2, 3 (t0 8) in 1 |

At 2 ps one run of 40 ended a code higher than the quiet mode and five a code lower, every one
of the 80 on a code whose crossing lies within the blocks' lags 7 to 15; the landed estimator
ended a code higher in 13 of 20.

Logic bench run (SIGNOFF_DIR=build/r21/logic1 bash benches/logic.sh, 2026-12-22 01:36 to
01:38), Verilator:

```
[pgcal] plant (KP 0.25 at code 4): done, code 5, rail 0; code:A/B 4:211/130 5:176/115
[pgcal] slow loop (Kp 0.140 at code 4; t0 by code 16 16 16 16 16 15 12 8): done 8727 periods after the enable, code 4 -> 6 (t0 12 in [7, 15]); code:A/B 4:256/210 5:248/150 6:198/87
[pgcal] band step 16 -> 17 once done (plant's gain 1.5x; t0 by code 16 16 16 14 12 9 7 5): rerun from code 6, done 6404 periods later at code 5 (t0 9); code:A/B 6:79/45 5:155/62
[pgcal] second enable: re-run from code 4, done after 8729 periods at code 6; code:A/B 4:254/219 5:250/154 6:207/89
[pgcal] 2 ps rms noise, slow loop (Kp 0.140 at code 4): code 4 -> 7 (t0 8 in [7, 15]; 6 at 0.66 ps); code:A/B 4:211/165 5:199/144 6:173/130 7:126/96
[pgcal] 2 ps rms noise, fast loop (Kp 0.350 at code 4; t0 by code 12 10 9 8 6 5 3 2): code 4 -> 1 (t0 10 in [7, 15]); code:A/B 4:98/107 3:112/95 2:122/94 1:150/105
[pgcal] fast loop (Kp 0.350 at code 4), standby while measuring (dropped, code kept): after the wake done in 10009 periods, code 4 -> 1 (t0 10 in [7, 15]); code:A/B 4:50/47 3:84/48 2:117/62 1:169/73
[pgcal] standby for 3000 periods and wake once done: code 1 kept, no measurement, lock 1
[pgcal] too slow (Kp 0.060 at code 7): code 6 -> 7, rail flag 1; code:A/B 6:256/256 7:256/255
[pgcal] too fast (Kp 0.450 at code 0): code 1 -> 0, rail flag 1; code:A/B 1:51/64 0:50/56
[pgcal] PG_LAG 0x99 (both blocks at lags 9..12), slow at 6, fast at 7 (Kp 0.280 at 7): stopped on the reversal at code 7, no rail; code:A/B 6:158/158 7:64/64
[pgcal] pgain_ovr: code 2 held for 6000 locked periods, no measurement; a write of 5 taken at once; a band step then starts none in 6000 periods
[pgcal] step at N = 9.6000: 20 codes of 1/1024 cycle = 8.138 ps (8 ps within half a code, 0.203 ps); 155 samples on the step checked
[pgcal] step at N = 12.2000: 25 codes of 1/1024 cycle = 8.005 ps (8 ps within half a code, 0.160 ps); 155 samples on the step checked
[pgcal] step at N = 14.4000: 29 codes of 1/1024 cycle = 7.867 ps (8 ps within half a code, 0.136 ps); 155 samples on the step checked
[pgcal] lag-0 reads checked against the pipeline: 2496; periods measured: 39996
```

Icarus, the same run (its noise draws land in another order): the codes are Verilator's
but for the 2 ps slow loop, 4 -> 6 (Verilator 7: block B at code 6 read 130 of 256 against
128, a tie at t0 = 12 = L2, which moved it one code to t0 8, still inside the blocks), the
2 ps fast loop, 4 -> 3 (t0 8; Verilator 1, t0 10) and the fast loop with standby, 4 -> 2
(Verilator 1). Bench totals: `failures = 0`, `line_coverage_pct = 99.6` (535 of 537 lines),
Verilator 0 failed of 1729871 checks, Icarus 0 of 1719339, 115 s.

**Open.** The lags are set on budget.py's linear loop with white sampler noise, not on the model
bench's time-domain loop with its noise sources; a model-bench run of >= 20 seeds a corner
gives the codes' spread there. Loops above ~40 MHz (a start code two or more codes too high at
tt or ff_cold) read a tie (above). The vtune-move rerun waits for R20's monitor.
