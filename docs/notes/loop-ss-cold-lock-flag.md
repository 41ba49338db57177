# loop bench at ss_cold: TIE-locked, but the lock flag rose after the judged window

Seen in the clean-clone run of 2026-12-24 00:22 (commit 8f2a3eb: the ring's start-up device of
issue 32 and the watchdog's arming), loop bench at ss_cold: locked = 0 with tie_locked = 1,
TIE MAD 0.0569 ps, -0.31 ppm, lock_flag 0 at the judged window's end (301 ns); the flag rose
at 363.2 ns. lol stayed low throughout (the watchdog did not fire). Start: band 20, DTC gain
146, offset code 16, pump-gain code 3, vtune0 0.32450 V (the model's 0.32907 V, +4.57 mV off).
The clean-clone run of 2026-12-23 04:34 on the ring before locked there (0.119 ps, -9.05 ppm).

**What the run folder shows** (ctl.vcd and tie.txt, read with numpy): the TIE settles from
14.5 ps (110 to 130 ns) to within 0.05 ps (sd) by 250 to 290 ns. The comparator read low from
85 ns to 173 ns and high from 173 to 325 ns; the offset trim stepped 16 -> 12 (123 to 171 ns)
and back up to 20 (307 ns), one code each 16 ns with the bench's OFS_CNT = 4. With every
decision of the judged window high the lock detector's balanced-signs test fails every window
(the mechanism of docs/notes/loop-comparator-one-sided.md): the comparator's threshold sat
about four trim codes from the loop's null, against the model's start code 16.

**Against the ring before the fix, same bench and corner** (`signoff sim signoff/pll.toml loop
--corner ss_cold` on commit 6f47af4 in a worktree, build/oldL, 2026-12-24 01:45 to 02:27):
locked = 1, TIE MAD 0.1194 ps, -9.05 ppm (as in the run of 2026-12-23 04:34), lock flag up at
171 ns, down at 235 ns and up again before the judgement; the comparator toggled at 269 to
297 ns. Its start: the same codes (band 20, gain 146, offset 16, pump-gain 3), vtune0 0.32519 V
against 0.32450 V. What differs is the ring's start: f_start_err_pct -0.0097 % there against
-0.0481 % with the start-up device, and the TIE over 110 to 130 ns 4.3 ps against 14.5 ps; the
new ring's TIE settles within 0.05 ps only by 250 ns (the old by 210 ns), and the comparator
and the offset trim have not crossed back by the judgement.

**Why the start moved** (traced 2026-12-24). Not the ring's start-up device itself: the loop
bench's start. The bench takes vtune0 where the vco deck's ring runs at 3.05 GHz, read 3.6 to
4.75 ns after its wake from its own operating point; the loop deck's ring starts from the held
ring's periodic state (vco.held_state) and its start is read over the 64 ns of the pump's
blanking. Read at ss_cold, band 20, vtune 0.32450 V: the vco deck run 70 ns with gf, g, c and
vreg written out (an experiment on benches/vco.py's deck, 2026-12-24 04:14), and the same deck
from the held state over 5 to 64 ns (vco.freq_window_ghz on the branch below, 04:27):
- vreg settles ~0.6 mV lower over the first ~40 ns after the wake (0.524055 V at 3.6 to
  4.75 ns, 0.523474 V from 60 ns); at ss_cold's 2.8 GHz/V of pushing (review R6) the ring runs
  3.049305 GHz in the vco deck's window, 3.048898 GHz over 5 to 64 ns (-0.013 %);
- the held state's gf is 9 uV under the vco deck's own (0.2848305 against 0.2848396 V): from
  it the same window reads 3.048325 GHz (a further -0.019 %);
- the loop deck's largest step is 3 ps (160 000 points over 394 ns, 2.5 ps on average); the
  start takes the vco deck's step-free frequency, 106 (ss_cold) to 201 ppm (ff_cold) above
  the 3 ps one (the loop bench's own step runs at each corner's band).
On the ring before the fix, with Nbyp at 60 fins, the periodic state's gf lagged g by 10 uV
(Cgf charged with tau ~0.4 us at ss_cold against the periodic deck's 1.2 us), which ran the
loop's ring ~0.03 % faster and hid most of this: -0.0097 % there. With Nbyp at 240 fins gf has
settled, and the start fell to -0.048 %.

**What the judged window then reads: the regulator's wake transient.** The bench's start was
put on 3.05 GHz on the branch ss-cold-start (not landed): after the secant and the step runs
one more run of the vco deck from the held state over the blanking window, at 4 ps, taken to
the step-free frequency (`signoff sim signoff/pll.toml loop --corner ss_cold,tt,ff_cold,
ff_hot,ss_hot -j 5`, build/simL1, 2026-12-24 04:20 to 05:12) or to the loop deck's 3 ps step
(build/simL, 05:12 to 06:08):

| corner | start, % off 3.05 GHz (step-free / 3 ps) | locked, TIE MAD, ppm | step_err_pct |
|---|---|---|---|
| ss_cold | -0.0134 / -0.0030 | 1, 0.119 ps, -8.97 (flag at 299.12 ns) / 0, 0.173 ps, -12.62 | 10.82 / 11.68 |
| tt | -0.022 / -0.0099 | 1, 0.031 ps, -1.21 / 1, 0.096 ps, -7.27 | 5.17 / 6.88 |
| ff_cold | -0.053 / -0.0325 | 1, 0.049 ps, +0.74 / 1, 0.049 ps, +0.77 | 8.26 / 8.26 |
| ff_hot | -0.024 / -0.0103 | 1, 0.171 ps, +9.28 / 1, 0.093 ps, +4.34 | 2.84 / 3.24 |
| ss_hot | -0.018 / +0.0006 | 0, 0.579 ps, -34.4 / 0, 0.901 ps, -55.7 | 29.99 / 20.55 |

A start within 0.01 % of 3.05 GHz does not lock ss_cold in the judged window, and ss_hot's model
agreement (10.98 % in the clean-clone run) goes past 20 % with either start: the window's
frequency error is not set by the start's alone. bias.txt of build/simL (ss_cold): vreg falls 0.38 mV under
its held 0.523855 V by 88 ns after ring_en's rise at 43 ns and then climbs back over ~200 ns
(0.523485 V at 104 ns, 0.523838 at 280 ns); through 2.8 GHz/V that is a rise of ~1 MHz
(~340 ppm) in the ring's free-running frequency while the loop settles, and vtune follows it
down from 0.32752 V (120 ns) to 0.32565 V (280 ns), still falling ~0.05 mV a period of 16 ns at
the window. At ss_hot vreg rises 1.63 mV by 90 ns and is still 0.44 mV up at 280 ns (~3 GHz/V);
at tt it dips 0.26 mV and is back within 0.02 mV by 240 ns. The offset trim at ss_cold also
climbs from 16 to 23 over 180 to 390 ns with the loop locked (budget-cmp-offset): the flag
fell at 244 ns and rose again at 299 ns, 2 ns before the judgement. Which start the judged window happens to fall on
decides the row at ss_cold; neither start was landed, and the bench's start stays as it was.

**Cause.** The regulator's recovery from the ring's wake (a dip or rise of 0.3 to 1.6 mV that
takes 200 ns and more to settle) through the ring's supply pushing at the slow corners (2.8 and
3.0 GHz/V, review R6), against a judged window 194 ns after the pump's start. Not fixed: the
mend is in the regulator or the ring's pushing (review R6, review-R25 in signoff/pending). Read
in blocks/vreg.sp, not run: its fast amplifier has a low gain and the slow second amplifier
(Nxa/Nxb through Ninj) gives the loop its DC gain, so a step in the load at the wake (the
standby dummy matches the running ring within -3 to +2 %, review R14) leaves a proportional
error that the slow amplifier removes over hundreds of nanoseconds; the dummy's match at the
slow corners and that amplifier's speed are the next things to run. Lock at ss_cold is listed
in signoff/pending (pll:spec:lock).

Seen on the way, left on main: vco.vtune_at returns the slope of its last secant pair, whose
points can lie 0.1 mV apart; on 6f47af4 at ss_cold it gave 0.991 GHz/V where the points 5 mV
apart give 0.64, and the step-free correction then moved vtune0 0.35 mV short (~0.2 MHz). The
branch takes a least-squares line through every secant point.
