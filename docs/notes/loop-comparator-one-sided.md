# loop bench: every comparator decision high at lock, so the lock flag could not rise

Seen: loop bench by hand at ss_cold, ff_cold and ss_hot, 240 ns, the logic before the phase
acquisition (`SIGNOFF_CORNER=<c> python3 benches/loop.py --rtl <snapshot> --rundir
build/loopfix/<c>240`, ended 2026-12-21 18:17): the cold corners were TIE-locked (0.046 and
0.18 ps), yet all 16 comparator decisions of the judged window read high, from ~100 to 133 ns
to the end, and the offset trim stood at its start code 16.

Cause: the loop settles on the pump's null, which lies a few trim steps off the comparator's
threshold (review R13; budget-cmp-offset in signoff/pending). The offset loop moves the trim
one step per OFS_CNT accumulated signs; at the reset value 64 the first step comes ~256 ns
after the pump starts, later than the bench's end. The lock detector's balanced-signs test
then fails every window, and the flag cannot rise inside the run.

Fix (benches/loop.py): the bench writes OFS_CNT = 4 through the register. The trim acts on the
comparator alone (blocks/cmp.sp), so the loop's dynamics stay as they were. With it:
`make loop` at tt (build/loop/tt, 2026-12-21 19:01): the trim dithers 16 to 19, 11 of 25
decisions high over the last 100 ns, the lock flag up from 187 ns. In the product the reset
value stays 64; the offset between the pump's null and the comparator's threshold is still
open (budget-cmp-offset, review R13's lesser point).
