# rtl: pump-gain calibration from the loop's phase-step response (review R12)

Added 2026-12-21 (rtl/gsc_pgcal.sv; gsc_ctrl, gsc_regs, gsc_accum, gsc_lockdet changed).

**Why.** The loop gain Kpd*R*Kvco spreads 3.6x over the corners (3.45 MHz/rad at ss_hot to
12.57 at ff_cold) against +-20 %. The pump takes a 3-bit code pgain (a thermometer of degeneration
branches: 1.13 to 1.32x a code, 3.3x (ss_hot) to 6.6x (ff_cold) from code 0 to 7;
docs/notes/sscp-pump-gain-code.md); the logic now sets the code after lock from the loop's own
response, so no bench constant of Kpd or Kvco enters it.

**Method.** The loop is type II with its zero at about a fifth of its crossover, so the error
after a phase step D has two real poles, -0.28 and -0.72 times the crossover, and crosses zero
at t0 ~ 2.15 / (2 pi LG): ~10 reference periods at tt, ~25 at ss_hot, ~7 at ff_cold, after
which it stays on the other side for a long while. gsc_pgcal toggles a phase offset poff
(1/16 VCO cycle, ~20 ps at 3 GHz) that gsc_accum adds to the psi it rounds into sel and code,
not into psi, so the fraction runs on. M = 16 steps of W = 32 periods, +D, -D, ... ending at
poff = 0. For each step the first decision made with the new offset is the reference sign
s0; the score S counts the decisions among the W from s0 on (s0 included) that equal s0,
summed over the steps (16..512). S > PG_HI: slow, code + 1; S < PG_LO: fast, code - 1; else
done. After a change it waits 256 periods and measures again; it stops when S is within
[PG_LO, PG_HI], when the code would leave 0..7 (STATUS[15], the code stays at its rail), or
when the direction reverses (on the code just measured: the step over the window).
It starts once after each CTRL.enable, when loop_on, lock and a silent helper have held for
4096 consecutive periods; any period without them (standby, reference lost, helper, lock
falling) drops a measurement in progress and restarts the wait with the code kept. Not with
CTRL.pgain_ovr (the code is PGAIN's); a write to PGAIN reloads the code. While measuring,
the LMS and the offset loop hold (their `en`) and the lock detector's window stands still
(new `hold` input; leaving RUN, the reference lost or the helper about to pump act as before).

**Pipeline found** (t: the measurement's count, 0 on the fall that sets poff for step 0):
fall t, poff changes (gsc_pgcal's flip-flop); fall t+1, gsc_accum loads sel and code with the
offset; the next rise samples on it; fall t+2, gsc_ctrl captures cmpq in cmpq_q; fall t+3,
gsc_pgcal reads cmpq_q while its count still shows t+2. So step i's reads are at counts
32 i + 2 .. 32 i + 33 (s0 the first), the next step's poff toggles at 32 (i + 1) and its s0
read follows the previous step's last read at once; the last read is at count 513, and a
measurement takes 514 periods (2.1 us).

**Testbench** (tb/tb_gsc_ctrl.sv, `[pgcal]` lines). A discrete type-II loop stands for the
benched one: e = x + off + n (off: the accumulator's sel/code offset read from sel, code and
psi; n 0.002 cycle rms, fixed seed), f -= Ki e, x += f - Kp e, Kp = k 9 g(pgain), Ki = Kp^2/5,
g(c) = 1/(9 + 3 (7 - c)); cmpq = e > (ofs - 16) * C_STEP. Cases (scores under Verilator;
Icarus draws the noise in another order and lands within 10): slow (Kp 0.086 at code 4:
4 -> 6, S 465, 408, 319); a second enable re-runs it from PGAIN to the same code; fast (Kp
0.171 at 4: 4 -> 2, S 228, 276, 326) with standby while measuring (dropped, code kept, run
again after the wake); standby and wake once done (code kept, no new measurement); top rail
(6 -> 7, S 512, 512, rail) and bottom rail (1 -> 0, rail); reversal (S 366 at 6, 254 at 7:
stops on 7); pgain_ovr (code held for 6000 locked periods, no measurement, a write taken at
once). Always on: the sel/code offset equals poff of the fall before, poff is 0 outside
measuring, gain, ofs and lock do not move and the LMS, offset-loop enables are low while
measuring, and each s0 is read from the first sample taken on the new offset. The plant cases
scale the plant's pump by g(pgain)/g(4); the acquisition case reports the calibration on it.
The discrete loop scores S ~ 470 at Kp 0.086, 390 at 0.1075, 280 at 0.143, 170 at 0.215,
118 at 0.307 (build/pgrtl/score.py): S saturates at 512 once t0 nears W (Kp < ~0.07).

**The window (PG_LO 150, PG_HI 195), from the model bench's loop.** The model's loop (the
real gsc_ctrl around the benched blocks, model/gsc_model.sv) was run once per corner and start
code with the window wide open (PG_LO 0, PG_HI 511: one measurement at the start code), on the
parameters of the landed blocks (model bench runs build/s10/m1_<corner> of 2026-12-21 and the
clean-clone sign-off run's tt), with the pump's charge scaled by the first plan's formula for a
linear chain (gm(code)/gm(4) = 18 k / (9 k + (7 - code) 3 k), gm(4) = 0.917 of the pump before
the code) instead of a bench of the coded pump, which did not exist yet (the block came out a
thermometer with other steps; the score is read against the bandwidth, which does not depend
on which code gives it) (build/lead/pgmap/pgmap.py and
smap.py). Score and the sampled loop's -3 dB bandwidth (model/budget.py, Kvco where the logic
locked) at each code:

| corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 277 / 6.8 | 254 / 7.5 | 223 / 8.4 | 198 / 9.6 | 175 / 11.3 | 143 / 13.7 | 112 / 17.6 | 80 / 24.0 |
| ss_hot | 508 / 3.3 | 506 / 3.5 | 504 / 3.9 | 464 / 4.3 | 408 / 4.8 | 347 / 5.6 | 278 / 6.9 | 215 / 9.0 |
| ff_hot | 324 / 5.8 | 292 / 6.3 | 263 / 6.9 | 230 / 7.8 | 199 / 8.9 | 175 / 10.6 | 137 / 13.3 | 112 / 18.1 |
| ss_cold | 286 / 6.9 | 262 / 7.7 | 232 / 8.7 | 199 / 10.1 | 170 / 11.9 | 140 / 14.5 | 112 / 18.3 | 82 / 24.2 |
| ff_cold | 202 / 9.9 | 189 / 11.1 | 167 / 12.5 | 143 / 14.5 | 121 / 17.2 | 98 / 21.0 | 80 / 26.7 | 72 / 35.3 |

(score / MHz). The score follows the bandwidth across the corners: ~200 at 9 to 10 MHz, ~170
at 11.5 to 12.5, ~140 at 13.5 to 14.5. A window of 150 to 195 (about 11 to 13.5 MHz) is wider
than a code's step (25 to 35) and gives, from the reset code 4: tt 4 (11.3 MHz), ss_hot 7 at
its rail (9.0), ff_hot 5 (10.6), ss_cold 4 (11.9), ff_cold 2 (12.5). The same runs showed that
the budget took Kvco at the benched operating point (the band nearest 3.05 GHz at 0.30 V),
where the logic may lock a band away: at ss_cold band 25 at 0.198 V (319 MHz/V) against the
logic's band 24 at 0.386 V (490 MHz/V); model/budget.py now takes Kvco where the logic locked.
Limits of this choice: the model's loop carries almost no noise in its time steps (the sampled
phase's rms at lock ~0.1 ps; the jitter is budget.py's, in the frequency domain), so the
undershoot after each step, ~2 ps, is read cleanly; with the loop's ~1 to 2 ps of sampled
noise the tail of each window tends to half agreement, and a fast loop would score higher than
here. The window is the model's; the transistor loop does not run the calibration (it stops
at 6 minutes, 0.7 us at most by hand, and the calibration starts 16 us after lock).

**Open.** The window is set on a model without time-domain noise (above); the tb's plant cases
write their own window (300 to 340) for the tb's loop constants.
