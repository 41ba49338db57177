# rtl: the accumulator stepped once more after CTRL.enable dropped

Found 2026-12-20 by tb/tb_gsc_ctrl.sv ("disable: not back to idle with psi = 0").

**Failure.** Writing CTRL.enable = 0 while running sent the sequencer to IDLE on the next
fall, but sel and code only went back to (0, 0) one period later: on the edge that dropped
ring_en the accumulator still stepped, and it was cleared on the edge after.

**Cause.** The first cut cleared psi on `state == IDLE`, the sequencer's registered state,
which is one edge behind the CTRL bit that the sequencer acts on.

**Fix.** gsc_ctrl clears the accumulator with CTRL.enable itself (`clr = !enable`): psi is 0
on the same fall on which the sequencer goes idle and stays 0 while enable is low. Standby
keeps psi (it drops ring_en only). The testbench checks sel = code = 0 one period after the
write; the old wiring fails that check (mutant run, 2026-12-20).
