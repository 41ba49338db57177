# dtc: a slow reset of the ramp node left 0.1 ps of memory of the previous code

Found 2026-12-20 in the dtc bench at ss_hot (`SIGNOFF_CORNER=ss_hot python3
benches/dtc.py`, seed 5; diagnosis in /tmp/work_dtc/exp/mem_*).

**Failure.** The full-scale error after trim was 0.187 ps at ss_hot although the gain step
there was 0.14 ps: the trim runs measured delay(127) right after code 0 (85.843 ps), the INL
sweep right after code 126 (85.751 ps). Without mismatch, delay(127) after 0 was 85.757 ps
on the third edge of a run and 85.649 ps on the eighth.

**Cause.** The reset switch (16 fins) cleared x (~95 fF with the whole bank on, plus the
charge of the start node s) with a time constant of ~65 ps at ss_hot. The 1 ns bench leaves
~0.44 ns between the reset's start and the next rise: x still sat 1 to 2 mV above its rest,
by an amount that depended on the previous code and on the charge the bank's floating
capacitors brought in when switched on. A ramp that starts 1 mV higher crosses ~0.1 ps
earlier at code 127.

**Fix.** Reset switch 48 fins (its drain adds ~2 fF to the fixed capacitance of x): time
constant ~25 ps, x within 0.1 mV of its rest at the next edge. delay(127) is now 87.095 ps
after 0, 126 or 127 alike (ss_hot, no mismatch). What remains is ~30 fs at code 0 at 125 C:
the bank's off capacitors float and their leakage-set voltage, which depends on the codes of
the last few periods, leaks into x through the off switches during the ramp. In the system
refo is low for 2 ns, four times the bench's reset window.
