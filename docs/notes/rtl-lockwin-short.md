# rtl: short lock windows (LOCK_WIN 4 to 6) broke three things that assumed M >= 128

Found 2026-12-21 by tb/tb_gsc_ctrl.sv's [lockwin] case (issue 13: LOCK_WIN now takes 4..15,
so that the transistor loop bench, ~50 reference periods, can see lock rise). Each failure
was shown by running the case on a copy of rtl/ with that one fix taken out (Verilator, the
testbench cut to the case; RTL only, no corner).

**Failure 1: lock fell all the time in a locked loop.** At LOCK_WIN = 4 (M = 16) on the
behavioural plant, locked from power-on, lock fell 112 times in 24,000 periods, every time
on `balanced`, and the pump-gain calibration never finished (each fall restarts its 4096-
period wait); on the calibration's slow discrete loop, 173 falls.
*Cause.* `balanced` allowed |ones - M/2| <= M/8. The signs of a locked loop dither; for M
independent signs the standard deviation of the ones count is sqrt(M)/2, so M/8 is 8 sigma at
M = 1024, 2.8 sigma at 128, and 1 sigma at 16: one short window in five fails.
*Fix* (rtl/gsc_lockdet.sv). The allowance is M/8 for M >= 128 and about 3 sigma below:
6 of 16, 8 of 32, 12 of 64 (about one window in 500 for independent signs). A loop held off
its null, every sign one side, still fails. With it: 2 falls in the 24,000 periods (both on
`balanced`, as the offset loop converged), the calibration done.

**Failure 2: lock fell after each calibration measurement.** On the calibration's slow
discrete loop (Kp 0.086 at code 4) at M = 16, with failure 1 fixed, lock fell 3 times on
`balanced`, once after each measurement, and the calibration took 13,926 periods instead of
6,150 (each fall restarts the wait).
*Cause.* The lock window is held while the calibration measures, and resumes at once. After
the last phase step the type-II loop's slow pole keeps the comparator on one side for tens
of periods: diluted in a window of 1024, but a whole window of 16.
*Fix* (rtl/gsc_pgcal.sv, gsc_ctrl.sv). A new output `hold` holds the lock window for SETTLE
(256) periods more after each measurement, in SETTLE_ST or once done; the LMS and the offset
loop still hold only while measuring (busy). With it: no fall through the calibration and
the 2000 periods after it.

**Failure 3: a harmonic lock kept lock bouncing and hid from the helper.** A stuck VCO on
(N + 1) * f_ref (250 MHz above N * f_ref, one cycle a period) at M = 16, six runs at N = 12.2
to 12.7: the count cannot tell it from lock in 16 periods (at N = 12.2 the window passes 40 to
60 % of start phases), so lock rose, fell and rose again; every rise re-centred the helper's
count, which never reached its 3-count dead zone: in all six runs the helper never engaged
and lock was high 192 to 777 of 1000 periods (still high at the end in four).
*Cause.* lock_rise re-centred the helper's count on every rise. With M >= 128 a VCO off far
enough to fail windows moves the count past the dead zone between two rises; with M = 16 it
does not.
*Fix* (rtl/gsc_ctrl.sv). lock_rise re-centres the count only with lol low (the first lock
since enable, or one with no loss before it; entering RUN re-centres on its own). With it:
in all six runs lock rose (after 15 to 79 periods), the helper engaged within 256 periods and
dropped it with lol high, lock high 64 to 208 of 1000 periods.

Also: the window's end was `wcnt == M - 1`; LOCK_WIN lowered in the middle of a longer window
would have let the 16-bit count run on to its wrap (65,536 periods). It is now `>=`.

What a short window still passes (gsc_lockdet's header; the count's samples worked out at
every start phase, N = 12.2): M = 16 passes every window up to 150 MHz off and fails every one
from 284 MHz; M = 32, 92 and 150 MHz. The [lockwin] case checks both, 5 % inside and beyond.
