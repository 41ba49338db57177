# rtl: lock fell in a locked loop (the count-error test of case 2 was one count wide)

Found 2026-12-20 by tb/tb_gsc_ctrl.sv (`bash benches/logic.sh`, Verilator run; RTL only, no
corner), in the acquisition case: N = 12.2, behavioural loop locked, LMS and offset loop
converging.

**Failure.** Lock rose, then fell once in the next 30,000 periods, and before the reference
stop of the R9 case the loop was unlocked with lol high. The testbench's monitor of each fall
said why: the helper was silent and the comparator's signs balanced; the window failed its
third test, "e moved by at most one count", taken as max(E) - min(E) <= 2^20.

**Cause.** The measured count error is the true one less the count's quantisation u in
[0, 1). At fractional N, u sweeps nearly the whole count inside a window (at N = 12.2 it takes
80 values 0.0125 count apart), so a VCO exactly on frequency already shows a range just below
one count; the loop's phase noise across a count boundary takes it over one now and then.
The test could not tell "locked" from "moving" with no margin.

**Fix.** `still` is max(e) - min(e) <= 1.5 counts (rtl/gsc_lockdet.sv). A VCO that moves e by
D >= 2 counts in the window steps the measured e across at least two count boundaries, a
range of two or more, at integer N as well (where u stands still), so case 2's requirement
holds: with M = 1024 every error >= 7.8 MHz fails the window, and the tb's case 2 (a VCO
slipping 40 MHz off with a 256-period window, quiet and balanced) keeps lock low. The same
run after the fix: no fall in the 30,000 periods, failures = 0 under both simulators.
