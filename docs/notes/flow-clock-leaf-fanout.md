# flow: fifteen clock-tree leaves above the fanout limit

Found 2026-12-20 by `NUM_CORES=4 bash benches/flow.sh` (build/logic/flow3, figures_slow.log and
figures_fast.log, report_check_types -max_fanout on the routed block): violations = 15, all of
them max fanout, at both Liberty corners.

**Failure.** The 15 nets were all leaf buffers of refo's clock tree (`clkbuf_leaf_*_refo/Y`)
driving 17 to 19 sinks against the SDC's `set_max_fanout 16` (slack -3 to 0). No data net was
among them: the flow's repair_design buffers those.

**Cause.** The clock tree is built by clock_tree_synthesis with sink clustering, whose default
cluster size (no CTS_CLUSTER_SIZE in flow/config.mk) allows leaves of about 20 sinks; the
repair_design runs after placement do not touch clock nets, so nothing held the tree to the
SDC's limit.

**Fix.** flow/config.mk sets `CTS_CLUSTER_SIZE = 12`: leaves of 12 sinks at most, below the
limit of 16. The fanout limit is not eased.

With both fixes of the day (this one and the registered read-back, rtl-rdata-mux-timing.md),
`NUM_CORES=4 bash benches/flow.sh` (2026-12-20, build/flowfix/flow1) gave max fanout 0 at both
corners (the tree's report after clock_tree_synthesis: worst fanout slack 0, i.e. 16 on some
net, none above), routing DRC 0, max slew 0, max capacitance 0: violations = 0.
