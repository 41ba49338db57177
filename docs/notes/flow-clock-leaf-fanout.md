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

**Again, 2026-12-21.** With the pump-gain calibration (652 flip-flops, 646 clock sinks of refo)
`NUM_CORES=4 bash benches/flow.sh` (build/lead/flow2) gave violations = 1: max fanout on
`clkbuf_2_0__f_refo/Y`, 17 against 16, at both corners. Cause: with leaves of 12 the H-tree's
53 clusters went four to a second level whose sub-regions stop at 15 sinks; one took 17 (the
CTS log's fanout distribution: 12:53, 15:1, 17:1). Fix: `CTS_CLUSTER_SIZE = 10`: 66 leaves,
a third level, largest fanout 10 (build/lead/flow3: setup +0.0603 ns, hold +0.0294 ns,
violations 0, 25.3 minutes). The limit is not eased.
