# rtl: the 14-word read mux misses the output window

Found 2026-12-20 by `NUM_CORES=4 bash benches/flow.sh` (OpenROAD-flow-scripts on ASAP7),
third run with the whole logic (after rtl-cmpq-capture.md and rtl-status-rail-timing.md):
build/logic/flow3/reports/asap7/gsc_ctrl/base/4_cts_final.rpt, slow Liberty corner, after
clock-tree synthesis and repair; the fresh timing of that run (flow.sh's figures.tcl) gave
setup_slack_ns = -0.0428.

**Failure.** Worst setup slack -65 ps after the tree (-43 ps routed), from a register
(`u_regs.ofs_cnt[0]`) through the read mux to `reg_rdata[0]`: seven gates and the output buffer
after the flip-flop, with low-Vt cells already swapped in. Every other path met setup.

**Cause.** reg_rdata was a combinational mux of reg_addr after the registers, and like every
output it must settle 1.5 ns before the next rise after its launch on the fall: about 450 ps
from a flip-flop (docs/notes/flow-rdata-setup.md: the 8-word mux met it by 54 ps). The map now
has 14 readable words (registers 8 to 13 added), one more level of mux.

**Fix.** A registered read-back (rtl/gsc_regs.sv): on each fall a flip-flop bank loads the word
at reg_addr, and reg_rdata is that bank. The mux now sits between two falls (reg_addr arrives by
+1 ns after the rise, 1 ns before the fall) and the port path is a clock-to-output, like every
other output. The bank has no reset: in reset it loads the reset values, and it adds no load to
rst_n. The SDC's output window is not eased. gsc_ctrl's ports are unchanged; a read now returns
on the fall after reg_addr is set (one reference period late at most), and STATUS is read as it
stood just before that fall. The testbench's rd() waits that fall; its state_is() reads the
STATUS word inside (dut.status), the port's STATUS read being checked by rd() in the register
and reference-loss cases (with no refo edge there is no read: the reference-loss case reads
STATUS through the port on the first fall after the reference returns).

**Result** (`NUM_CORES=4 bash benches/flow.sh`, 2026-12-20, with CTS_CLUSTER_SIZE = 12 from
flow-clock-leaf-fanout.md): setup_slack_ns = +0.0614 (worst path now u_accum.sel[2] to the
port sel[2], slow corner), hold_slack_ns = +0.0233, violations = 0, power_mw = 0.5589 (was
0.4687: the 16 read-back flip-flops and the mux before them, switched by OpenSTA's default
activity of 0.1 on reg_addr every period, which overstates an idle register port).
`bash benches/logic.sh` on the same RTL: failures = 0, line_coverage_pct = 99.7.
