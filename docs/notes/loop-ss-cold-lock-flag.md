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

**Cause, as far as read.** The ring's start error at ss_cold grew five-fold with the start-up
device and the larger Nbyp with its dummy (their charge on gf at the wake, or Nku's leak moving
the steady bias; not separated), and the loop bench's lock flag at ss_cold was already
marginal on the ring before (its flag fell and rose again inside the window). The comparator's
threshold also sits a few trim codes from the loop's null there (budget-cmp-offset). Not
traced further: the wake's pull on gf at ss_cold (the dummy was sized at tt) is the next thing
to read. Read so far from both run folders' bias.txt (gf): held 0.284844 V before the fix and
0.284830 V with it (-14 uV); at the wake gf steps -21 uV and -18 uV and then stands (0.284822
and 0.284812 V at 60 to 100 ns). The wake's pull is alike; the 10 to 14 uV lower level, at the
sink's ~3 kT/q of subthreshold slope about -0.04 % of its current, is of the size of the start
error's change (-0.038 %). Whether the vco deck that sets vtune0 holds gf at the same level was
not read.

Listed in signoff/pending (pll:spec:lock). Left for the next session: the model's comparator
offset at ss_cold against the detector deck's, or the judged window's place against the
offset loop's settling.
