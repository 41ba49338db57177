# rtl: pump-gain calibration from the loop's phase-step response (reviews R12, R21)

Added 2026-12-21 (R12: rtl/gsc_pgcal.sv; gsc_ctrl, gsc_regs, gsc_accum, gsc_lockdet changed).
Estimator, step and rerun redone 2026-12-22 for review R21 (gsc_pgcal, gsc_accum, gsc_ctrl,
gsc_regs, tb/tb_gsc_ctrl.sv); the same day M = 64 -> 128 steps and L1 = 7 -> 8 after the model
bench's runs with its per-period noise (section "With the model's noise" below).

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

**Estimator.** M = 128 steps of W = 16 periods, +D on the even ones, ending at poff = 0. At lag
L after a step of sign s (L = 0 the first sample on the new offset) the comparator reads
sign(e(L) + n), so P(decision = s) > 1/2 exactly when the mean error s e(L) > 0, whatever the
(symmetric) noise: noise pulls the probability towards 1/2 and never across it. gsc_pgcal
counts the decisions equal to the step's sign over the 128 steps in two blocks of four lags,
A at L1 .. L1 + 3 and B at L2 .. L2 + 3 (512 decisions each, half 256):

    A < 256 - DB   the error has crossed within block A: fast, code - 1
    B > 256 + DB   still on the step's side in block B: slow, code + 1
    both, neither  done

L1 = 8, L2 = 12, DB = 0 at reset (PG_LAG = 200, PG_DB = 0; the addresses of the old PG_LO and
PG_HI; M = 64 and L1 = 7, PG_LAG 199, until the model bench's noisy runs below). A block of four
lags rather than one: a loop far too fast (t0 of 3 or 4 periods) rings out its undershoot by lag
8, and a single lag there reads a tie; with every lag of a block past t0 every term is below
1/2, so the block's decision point lies inside its four lags whatever the noise. The +D and -D
steps come in equal numbers, so a comparator offset cancels to first order. No dead band at
reset: the undershoot reads P ~ 0.36 to 0.44 at best, and a dead band of a few counts took the
fast side's power (the monte carlo below from code 4, at M = 64 and L1 = 7: DB 4, 18 of 20 runs
at tt within 8 to 16 MHz; DB 8, 15 of 20 at tt and 18 of 20 at ff_cold; DB 0, 20 of 20 at each
corner; build/r21/pgmap.py 64 7 12 <DB> 20 16 0,4,7 4, 2026-12-22 01:38); a tie moves the code
by one across a block, which the span between the blocks takes (a ratio of about 1.6 in t0
against a code step of 1.13 to 1.32), and the reversal stop ends any ping-pong. The walk, the
rails, the reversal stop, the start wait (4096 periods of loop_on, lock and a silent helper),
the settle (256 periods), the holds of the LMS, the offset loop and the lock window, pgain_ovr,
the loads and the clear are the landed ones. A measurement now takes 2050 periods (8.2 us; 1026
at M = 64).

**Rerun.** A band step (any change of the band output from one fall to the next: a BAND write
under band_ovr, the helper's step, a new search result) sends the calibration back to its start
wait with the code in use (not PGAIN), done and rail cleared; it measures again once the loop
has held lock without the helper for 4096 periods. The vtune-move trigger of R21 (~50 mV) needs
review R20's vtune monitor, which is not built: gsc_pgcal has the input vt_move, tied low in
gsc_ctrl. No periodic rerun.

**Lags from the model's loop (M = 64, L1 = 7).** model/budget.py's sampled loop (its Loop class,
Kvco where the logic locked) on copies of the model bench's params.json
(/work/main/build/final/model_<corner>, run of 2026-12-21 18:10 on an earlier tree), the pump's
charge scaled by pgain_scale[code] (benched, relative to code 2), was stepped with the
calibration's sequence, 8 ps, W = 16 (build/r21/pgmap.py 64 7 12 0 20 16 0,4,7 4, 2026-12-22
01:36). Bandwidth (MHz) and the lag at which the mean of s e over the 64 steps first falls below
zero (t0; "-" none within 16):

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

**In the model bench's loop (M = 64, L1 = 7, before the model's per-period noise).** The model
(model/gsc_model.sv: the real gsc_ctrl around the benched blocks' models, with little noise in
its time steps) run on copies of the same params.json, with this RTL and with the landed one
(commit 2bbfac2), at N = 12.2 (`SIGNOFF_CORNER=<corner> python benches/model.py --rundir
build/r21/m_<corner> --reuse`, and from a copy of 2bbfac2 into build/r21/L_<corner>; 2026-12-22
01:39 to 01:45; ff_cold's landed figure is the earlier tree's final run): the code and
budget.py's bandwidth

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

## With the model's noise: M = 128, L1 = 8 (R21)

The model bench's pgcal scenario (benches/model.py: 20 seeds from power-on at N = 12.2, each
run to STATUS[14], with the model's per-period noise; pgcal_summary counts a run outside 8 to
16 MHz as an assertion failure) on three forms of the estimator, `rm -rf build/lag/<c>/obj &&
SIGNOFF_CORNER=<c> python benches/model.py --rundir build/lag/<c> --reuse`, 2026-12-22; codes
(runs) and the runs the summary counts outside:

| estimator (log) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M 64, L1 7 (commit ebeba33; /work/main/build/m13/<c>.log, 01:49) | 1 (2), 2 (16), 3 (2): 2 | 4 (12), 5 (8): 0 | 3 (6), 4 (12), 5 (2): 2 | 0 (4), 1 (16): 0 |
| M 64, L1 8 (build/lag/<c>.log, 01:51) | 1 (9), 2 (10), 3 (1): 1 | 4 (12), 5 (8): 0 | 2 (1), 3 (10), 4 (7), 5 (2): 2 | 0 (12), 1 (8): 0 |
| M 128, L1 8 (build/lag/<c>.M128.log, 01:56; again build/lag/<c>.r21.log, 01:58 to 01:59, the same figures) | 1 (4), 2 (16): 0 | 4 (16), 5 (4): 0 | 3 (12), 4 (6), 5 (1), 6 (1): 2 (17.0, 21.5 MHz) | 0 (14), 1 (6): 0 |

(the summary's bandwidth by code: tt 1 10.36, 2 13.52, 3 17.68 MHz; ss_cold 3 10.52, 4 13.37,
5 17.01, 6 21.45 MHz.)

**Why ss_cold's two runs ended on codes 5 and 6.** Read from the M = 128 runs' traces
(build/lag/ss_cold/runs/pgcal_n12p2_s*.trace; A and B rebuilt from the cmpq column at each
step's lags; A equals the trace's pgs column in every measurement but the first of seeds 7 and
9, where the script's start of the steps is off and its figures are not used;
build/lag/ana/meas.py, st.py, own.py, chk.py, run 2026-12-22 01:57 to 02:10): seeds 9 and 20
locked on band 15 at vtune 0.231 to 0.237 V, where the model's tuning slope is 282 to 288 MHz/V;
the other 18 locked on band 14 at 0.387 to 0.392 V, 416 MHz/V, the operating point (op_loop) at
which the summary takes Kvco for every run. Their loop at a code is about 0.68x as fast, and the
estimator read it so: seed 20 at code 4, A 313 and B 262 of 512 (slow: code 5, then done); seed
9, codes 4 -> 5 (A 333, B 269) -> 6 (A 257, B 229: done). By the Kvco of their own band and
vtune they ended at 11.15 MHz (seed 20, code 5) and 14.28 MHz (seed 9, code 6); 17.0 and 21.5
MHz are band 14's loop at those codes. The two misses are the summary's bandwidth, not the
calibration. The other causes named by the review, as the traces show them:
- the comparator's offset: over the 1500 periods before the first measurement every seed's
  comparator read 1 in 0.48 to 0.53 of the periods, with vd's mean at -1.1 to -0.4 mV and the
  trip within about 2 mV of it, against the 8 ps step's ~30 mV at the detector (the mean of s vd
  at lag 0 over 15 measurements at code 4 on band 14: 27.8 to 30.8 mV); the +D and -D steps
  cancel an offset in the count's crossing. Not the cause.
- the step against ss_cold's noise: vd's sd at lock is 8.8 to 12.0 mV on band 14 (14.1 to 14.5
  mV on band 15, the slower loop) against the step's ~30 mV; at code 4 on band 14 (15
  measurements whose rebuilt A equals the trace's) the agreement at lags 8 to 15 falls from
  0.49..0.59 to 0.34..0.46, so the blocks see the crossing. Not the cause at M = 128.
- correlated noise: vd's autocorrelation at lock (median over the 20 seeds, at 1, 2, 4, 8, 16
  periods) is 0.78, 0.55, 0.23, 0.01, -0.06 at tt; 0.82, 0.73, 0.50, 0.26, -0.02 at ss_hot;
  0.93, 0.87, 0.71, 0.41, 0.04 at ss_cold; 0.60, 0.27, 0.00, -0.05, -0.04 at ff_cold. The four
  lags of a block are close to one sample at the slow corners, so a block's decisions are fewer
  independent ones than their count. This is the spread that M = 128 narrows: tt's code 3 (17.7
  MHz) in 2 and 1 runs of 20 at M = 64, none at 128.

**Each run's own bandwidth.** model/budget.py's loop at each run's code with the Kvco of the
band and vtune on which it finished (build/lag/ana/own.py on the M = 128 runs' traces,
2026-12-22 02:01):

| corner | codes (runs) | bands (runs) | bandwidth by own Kvco, MHz: min to max (mean, sd) | the summary's figure | outside 8 to 16 MHz |
|---|---|---|---|---|---|
| tt | 1 (4), 2 (16) | 21 (20) | 10.36 to 13.55 (12.90, 1.27) | 10.36 to 13.52 | 0 |
| ss_hot | 4 (16), 5 (4) | 31 (20) | 10.58 to 13.13 (11.09, 1.01) | 10.58 to 13.12 | 0 |
| ss_cold | 3 (12), 4 (6), 5 (1), 6 (1) | 14 (18), 15 (2) | 10.52 to 14.28 (11.59, 1.42) | 10.52 to 21.45 | 0 (the summary: 2) |
| ff_cold | 0 (14), 1 (6) | 6 (18), 7 (2) | 9.76 to 14.82 (12.11, 1.60) | 11.21 to 14.72 | 0 |

Every one of the 80 runs ended inside 8 to 16 MHz by its own loop. The bench's summary still
counts 2 at ss_cold (in assertion_failures: 10003 at ss_cold, 10001 of them the power-on run
at N = 9.6, as before); its bandwidth should take each run's band and vtune at STATUS[14]
(the trace's band and vtune columns), not op_loop's: benches/model.py, not changed here. The
committed estimator (M = 64, L1 = 7) run again at ss_cold from an archive of commit ebeba33
(build/lag/m64src, `SIGNOFF_CORNER=ss_cold python benches/model.py --rundir build/ss_cold
--reuse` there, 2026-12-22 02:17; codes 3 (6), 4 (12), 5 (2) as in its log) had one run outside
by its own Kvco: seed 2, code 5 on band 14, 17.01 MHz; seeds 9 and 20, on band 15 there too,
ended at 11.16 MHz (code 5) and 8.90 MHz (code 4).

**The form kept.** M = 128, L1 = 8, L2 = 12, DB = 0, D = 8 ps. L1 = 8 puts the fast block's
decision point near t0 = 9.5 periods instead of 8.5, away from 16 MHz (t0 * bw up to 140 MHz
periods); M = 128 halves the variance of the counts. A larger step, a dead band, a
differential count against the opposite step's lags and more steps were not run in the
model bench: against the bar, read at each run's own loop, none was needed, and each has a
cost (a dead band the fast side's power, above; a larger step the detector's linear range,
about 21 ps at tt; more steps the time). The cost of M = 128: 2050 periods a measurement,
8.2 us; at ss_cold the runs were done in periods 13077 to 17689 of the run. The same rule
on budget.py's loop with 2 ps rms of white noise (build/lag/pg/pgmap.py 128 8 12 0 20 16
0,4,7 4, on this worktree's params.json copies, 2026-12-22 02:03), 20 seeds a corner:

| corner | from code 0 | from code 4 | from code 7 |
|---|---|---|---|
| tt | 1 (19), 2 (1) | 1 (5), 2 (15) | 1 (3), 2 (13), 7 (4): 42.5 MHz in 4 |
| ss_hot | 3 (1), 4 (18), 5 (1) | 4 (18), 5 (2) | 5 (20) |
| ss_cold | 3 (20) | 3 (1), 4 (19) | 3 (2), 4 (18) |
| ff_cold | 0 (20) | 0 (20) | 0 (16), 7 (4): 75.4 MHz in 4 |

From codes 0 and 4 all 160 runs settled within 8.48 to 13.52 MHz; from code 7, 4 of 20 at tt
and 4 of 20 at ff_cold stayed at 7 (at M = 64, L1 = 7: 6 and 11 of 20).

## Testbench (tb/tb_gsc_ctrl.sv, `[pgcal]`)

A discrete type-II loop stands for the benched one: e = x + off + n (off: the accumulator's
sel/code offset read from sel, code and psi; n 0.002 cycle rms, fixed seed), f -= Ki e,
x += f - Kp e, Kp = k 9 g(pgain), Ki = Kp^2/5, g(c) = 1/(9 + 3 (7 - c)); cmpq = e > (ofs - 16) * C_STEP.
The bar of each walk: the code it stops on must be one whose noise-free crossing lag (lp_t0, the
tb's own run of the plant through the calibration's sequence, 128 steps) lies within
L1 .. L2 + 3 = 8 .. 15 (7 .. 15 at M = 64, L1 = 7). Cases: slow (Kp 0.14 at code 4); a band step once done
with the plant's gain 1.5x (rerun from the code in use, down one); a second enable (from PGAIN);
the slow plant and a fast one (Kp 0.35 at 4) with the noise at 0.0061 cycle (2 ps, R21's
figure); fast with standby while measuring (dropped, code kept, run again after the wake);
standby and wake once done (code kept, no new measurement); top rail (6 -> 7, rail) and bottom
rail (1 -> 0, rail); the reversal stop with both blocks at lags 9 .. 12 (PG_LAG 0x99), slow at 6
and fast at 7; pgain_ovr (code held, a write taken at once, a band step starts nothing); the
step at N = 9.6, 12.2, 14.4 in ps. Always on: the sel/code offset equals round(2.048 N) codes
when poff was high on the fall before and 0 else, poff is 0 outside measuring, gain, ofs and
lock do not move and the LMS and offset-loop enables are low while measuring, and each step's
lag-0 read is of the first sample on the new offset. Registers: PG_LAG and PG_DB reset and
read-back, a lag above 12 refused.

The same plants as the landed table, and the tb's two, on the M = 64, L1 = 7 RTL over seeds
1 to 10 (build/r21/newh/sweep.sh, the branch's tb with one walk from code 4 a run, Verilator,
2026-12-22 01:39; not rerun at M = 128); the code, and in brackets the plant's crossing lag at
that code:

| plant (Kp at code 4) | noise 0.002 cycle | noise 0.0061 cycle (2 ps) |
|---|---|---|
| 0.086 (landed slow) | 7 (t0 15) in 10 | 7 (t0 15) in 10 |
| 0.171 (landed fast) | 5 (t0 12) in 10 | 5 in 7, 4 (t0 15) in 3 |
| 0.14 (tb slow) | 6 (t0 12) in 10 | 6 in 10 |
| 0.35 (tb fast) | 2 (t0 9) in 7, 1 (t0 10) in 3 | 2 in 7, 1 in 2, 3 (t0 8) in 1 |

At 2 ps one run of 40 ended a code higher than the quiet mode and five a code lower, every one
of the 80 on a code whose crossing lies within the blocks' lags 7 to 15; the landed estimator
ended a code higher in 13 of 20.

Logic bench run at M = 128, L1 = 8 (`SIGNOFF_DIR=$PWD/build/logicF bash benches/logic.sh`,
2026-12-22 02:13 to 02:15), Verilator:

```
[pgcal] plant (KP 0.25 at code 4): done, code 7, rail 0; code:A/B 4:379/277 5:326/263 6:267/265 7:251/251
FAIL t=2386914000 ns: [lockwin] M = 16, calibration on the slow loop: done after 13064, lock 1, lock fell 1 times (helper 0, unbalanced 1, e moved 0); trace 4:512/510 5:512/498 6:507/460 7:472/288
[pgcal] slow loop (Kp 0.140 at code 4; t0 by code 16 16 16 16 16 15 12 8): done 11799 periods after the enable, code 4 -> 6 (t0 12 in [8, 15]); code:A/B 4:504/424 5:474/310 6:375/180
[pgcal] band step 16 -> 17 once done (plant's gain 1.5x; t0 by code 16 16 16 14 12 9 7 5): rerun from code 6, done 10758 periods later at code 4 (t0 12); code:A/B 6:124/90 5:238/128 4:364/189
[pgcal] second enable: re-run from code 4, done after 11801 periods at code 6; code:A/B 4:505/420 5:477/301 6:361/199
[pgcal] 2 ps rms noise, slow loop (Kp 0.140 at code 4): code 4 -> 6 (t0 12 in [8, 15]; 6 at 0.66 ps); code:A/B 4:411/312 5:374/270 6:313/223
[pgcal] 2 ps rms noise, fast loop (Kp 0.350 at code 4; t0 by code 12 10 9 8 6 5 3 2): code 4 -> 1 (t0 10 in [8, 15]); code:A/B 4:174/209 3:220/202 2:232/205 1:278/212
[pgcal] fast loop (Kp 0.350 at code 4), standby while measuring (dropped, code kept): after the wake done in 14105 periods, code 4 -> 1 (t0 10 in [8, 15]); code:A/B 4:95/85 3:150/95 2:207/103 1:291/134
[pgcal] standby for 3000 periods and wake once done: code 1 kept, no measurement, lock 1
[pgcal] too slow (Kp 0.060 at code 7): code 6 -> 7, rail flag 1; code:A/B 6:512/512 7:512/512
[pgcal] too fast (Kp 0.450 at code 0): code 1 -> 0, rail flag 1; code:A/B 1:89/133 0:89/107
[pgcal] PG_LAG 0x99 (both blocks at lags 9..12), slow at 6, fast at 7 (Kp 0.280 at 7): stopped on the reversal at code 7, no rail; code:A/B 6:301/301 7:120/120
[pgcal] pgain_ovr: code 2 held for 6000 locked periods, no measurement; a write of 5 taken at once; a band step then starts none in 6000 periods
[pgcal] step at N = 9.6000: 20 codes of 1/1024 cycle = 8.138 ps (8 ps within half a code, 0.203 ps); 155 samples on the step checked
[pgcal] step at N = 12.2000: 25 codes of 1/1024 cycle = 8.005 ps (8 ps within half a code, 0.160 ps); 155 samples on the step checked
[pgcal] step at N = 14.4000: 29 codes of 1/1024 cycle = 7.867 ps (8 ps within half a code, 0.136 ps); 155 samples on the step checked
[pgcal] lag-0 reads checked against the pipeline: 5184; periods measured: 83008
```

Icarus, the same run (its noise draws land in another order): every walk ends on Verilator's
code, and the [lockwin] slow-loop case passes there (lock fell 0 times). Bench totals:
`failures = 1`, `line_coverage_pct = 99.6` (535 of 537 lines), Verilator 1 failed of 1841106
checks, Icarus 0 of 1836865, 120 s. (At M = 64, L1 = 7: build/r21/logic1, 2026-12-22 01:36,
`failures = 0`; its walks ended on the same codes but for the plant case, 5, the slow loop at
2 ps, 7, and the band step's rerun, 5.) The sine-detector plant's case has no bar on its
code; it ended at 7 through near-ties at 6 (A 267, B 265 of 512) and the reversal stop.

**The tb at M = 128.** The widths of its u_pgcal references (T_LAST, t of 12 bits, cnt_a of 10);
the reset word of PG_LAG, 200; lp_t0, the bar's crossing lag, over 128 steps; and two waits of
the LMS saturation case, whose timing assumed a 1026-period measurement: 6000 + 1024 periods of
forcing before the top-rail check (the calibration holds the LMS while it measures), and a wait
for the calibration's done before the override writes, which had fallen inside a measurement
(the `[pgcal] measuring` checks failed then: 453 failed checks under Verilator and 452 under
Icarus in all on the first run at M = 128, build/logicM). Its checks are unchanged.

**Failure, fixed: [lockwin], calibration on the slow loop at M = 16 (Verilator).** Lock fell once,
in the first 16-period window after the hold's end (1 of 16 signs high), 256 periods after the
last measurement at code 7. Traced on a scratch copy of the tb (build/lag/dbg, 2026-12-22
02:06 to 02:09): ofs stood at 16 from lock to the first measurement and at 17 when the
calibration was done; after the done the comparator read 40, 20, 25, 25, 24 ones in the first
five 64-period windows, and ofs returned to 16 in the fifth, after which the windows read 27
to 36 of 64 over the next 1600 periods. The offset loop is held only while measuring (gsc_ctrl: en ... && !pg_busy), so
between measurements it reads the steps' tails (one side for tens of periods after a
measurement's last step) and steps off its trim; the lock window, held for SETTLE more
periods (pg_hold), then sees the signs below half. The same plant held at code 6 or 7
(pgain_ovr, no calibration; the scratch copy running only [lockwin]) fell 0 times in 100000
locked periods each. At M = 64 the same
case passed (0 falls, code 7); the draws differ. Fix (rtl/gsc_ctrl.sv): the LMS and
the offset loop hold through pg_hold (each measurement and the 256 periods after it) rather
than pg_busy. The [lockwin] case then passes (lock fell 0 times through the calibration and
2000 periods after, code 7). The [LMS] forced-up case's forcing before its top-rail check went
from 6000 + 1024 to 6000 + 4096 periods: its cmpq = (code < 64) follows the calibration's own
offset steps, so the calibration walks for more than one measurement while it holds the LMS
(gain 253 to 254 at 6000 + 2048, build/logic13b); its checks are unchanged. Logic bench
`SIGNOFF_DIR=$PWD/build/logic13c bash benches/logic.sh` (2026-12-22 02:26): `failures = 0`,
`line_coverage_pct = 99.6`, 155 s.

**Open.** The model bench's pgcal summary reads every run's bandwidth at op_loop's band and
vtune, and so counts 2 of 20 at ss_cold outside 8 to 16 MHz that are inside by their own Kvco
(above; benches/model.py; fixed there since: each run's own band and vtune at its done). Loops above ~40 MHz (a start code two or more
codes too high at tt or ff_cold) read a tie (above). The vtune-move rerun waits for R20's
monitor.
