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

**Cause, as far as read.** The model's calibration puts the start code where the model's
comparator balances; at ss_cold the transistors' null lies ~4 codes (~9 mV at the ~2.3 mV a code of review R23's
row at ss_cold) away, and the offset loop's walk takes longer than the 49 periods from the
pump's start to the judgement. What moved it from the run of 04:34 was not traced: the ring's
start-up device changes the ring's steady bias only by microvolts, but the model's start state
at ss_cold (vtune0, the codes) came out differently. Not rerun.

Listed in signoff/pending (pll:spec:lock). Left for the next session: the model's comparator
offset at ss_cold against the detector deck's, or the judged window's place against the
offset loop's settling.
