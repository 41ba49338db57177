# rtl: a chain of logic hung on the late comparator input (setup missed by 172 ps)

Found 2026-12-20 by `NUM_CORES=4 bash benches/flow.sh` (OpenROAD-flow-scripts on ASAP7,
flow/config.mk, flow/constraint.sdc), first run through placement with the whole logic:
reports/4_cts_final.rpt, slow Liberty corner, after clock-tree synthesis and repair.

**Failure.** Worst setup slack -172 ps ("Unable to repair all setup violations", RSZ-0062),
one path group: from the input cmpq to the helper's window maximum `u_help.emax`. Every
register-to-register path had more than 1.3 ns to spare.

**Cause.** cmpq arrives up to 1 ns after refo rises (the SDC's input delay) and is captured on
the fall at 2 ns, so a path from it has 1 ns less the clock tree. The first cut fed it
straight into the lock detector's ones count, whose balance test decides `pass`, which
raises `lock_rise`, which re-centres the helper: an adder, a 17-bit compare and the helper's
32-bit multiplexers all within that nanosecond.

**Fix.** gsc_ctrl captures cmpq in one flip-flop on the fall, together with the code its
sample was taken at (`code` before that fall's update), and the lock detector, the LMS and
the offset loop read the pair one period later. The LMS keeps its pairing of a decision with
the code that produced it; the loops see one period more of delay, which is nothing beside
their accumulated counts (32 and 64). The input now drives one flip-flop. Testbench and flow
rerun on the changed RTL.
