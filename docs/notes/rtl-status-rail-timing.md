# rtl: STATUS's rail flags put a compare into the read-back window (setup missed by 71 ps)

Found 2026-12-20 by `NUM_CORES=4 bash benches/flow.sh` (OpenROAD-flow-scripts on ASAP7),
second run with the whole logic (after the cmpq fix, rtl-cmpq-capture.md):
reports/4_cts_final.rpt, slow Liberty corner, after clock-tree synthesis and repair.

**Failure.** Worst setup slack -71 ps, from the LMS's `gain[7]` to the output `reg_rdata[9]`
(31 endpoints failing before repair, one group left after it).

**Cause.** An output launched on refo's fall must settle 1.5 ns before the next rise, so a
flip-flop-to-port path has about 450 ps (docs/notes/flow-rdata-setup.md found the read mux
alone within 54 ps of it). The first cut formed STATUS's new rail flags combinationally,
gain == 0 or 255 and ofs == 0 or 31, in front of that mux.

**Fix.** Each rail flag is a flip-flop beside its code in gsc_lms.sv and gsc_ofstrim.sv,
loaded from the code's next value on the same fall, so STATUS reads it at once and the read
path is the mux again. Behaviour is unchanged (the testbench's rail checks read STATUS after
the codes settle). Testbench and flow rerun on the changed RTL.
