# The whole loop has no operating point at ss_cold and ff_cold without the shunts

Seen: the clean-clone sign-off run of 2026-12-20 (18:01, commit 3699a36), loop bench at
ss_cold and ff_cold: "Transient op failed, timestep too small" at the initial time point,
after dynamic gmin, true gmin and source stepping all failed. The logs name the comparator's
offset-trim capacitors: "singular matrix: check node n.xcore.xcmp.ntc1#di" (ff_cold) and
"... xcmp.ntc3#t" (ss_cold). tt, ss_hot and ff_hot passed the operating point in the same run.

Cause, as far as read: the loop deck lost its 10 Gohm shunts this session (they put 30 pA on
vtune; docs/notes/loop-operating-point.md), and the held ring's own failure at the cold
corners was fixed (ph0 low, docs/notes/ring-held-operating-point.md); what is left is in the
comparator: its trim capacitors are MOS devices (Ntc0..Ntc4, drain and source on the ofs
lines, gate on the latch node y), and at the cold corners the Newton iteration of the whole
deck finds no solution around them. Not traced further in this session (no node dump).

Fix: not made yet. Next: dump the node voltages of the failed operating point at ff_cold,
give the latch nodes a defined DC state while the comparator's clock is low (they should
already have one through the reset devices), and check the trim devices' terminals; the
loop row stays pending (`pll:spec:lock`) with this reason.
