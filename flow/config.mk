# config.mk: OpenROAD-flow-scripts configuration of gsc_ctrl on ASAP7.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/flow/config.mk WORK_HOME=/run/folder
# benches/flow.sh runs it from a clean clone and reads the figures.

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GSC_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM        = asap7
export DESIGN_NAME     = gsc_ctrl
export DESIGN_NICKNAME = gsc_ctrl

# Every block of the logic; gsc_cosim.sv only wraps gsc_ctrl for ngspice's d_cosim.
export VERILOG_FILES      = $(filter-out $(GSC_ROOT)/rtl/gsc_cosim.sv,$(sort $(wildcard $(GSC_ROOT)/rtl/gsc_*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Synthesis maps against the slow Liberty corner, so that ABC sizes for the worst case.
export CORNER = WC
# Placement, tree and routing repair both corners: setup at slow, hold at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Margins in ps (the kit's unit) that the repair aims beyond zero: the flow's estimate of slack
# was within 25 ps of a fresh extraction on a small block.
export SETUP_SLACK_MARGIN = 30
export HOLD_SLACK_MARGIN  = 30

# A small die that follows the logic: the whole logic synthesised to 820 um2 of cells (636
# flip-flops with asynchronous reset, 16 read-back ones; with the pump-gain calibration,
# benches/flow.sh, 2026-12-21); the calibration's estimator of 2026-12-22 (review R21) takes it
# to 883 um2, 660 + 16 flip-flops, 7169 cells (this flow's synth step alone on gsc_ctrl,
# build/r21 of that change, 2026-12-22 01:36, before its M = 128 counters' 4 more bits), which at 30 % of the core give a square of about 52 um, with
# room on its edges for the ports (M4, M5) and for the tree's and the repair's buffers (about
# 400 hold buffers, on the paths from reg_* and rst_n, whose changes may come 50 ps after the
# fall). At 40 % and a placement density of 0.55 the detailed router spent 3728 CPU-seconds
# (18 minutes on a loaded machine) clearing ~1240 first-pass violations; at 30 % and 0.45 it
# spent 2345 on the same logic (build/lead/flowexp, 2026-12-21), the slack within 1 ps.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.45

# Clock-tree leaves of 10 sinks at most: the SDC's fanout limit of 16 holds for the tree too.
# The default clustering left leaf buffers driving 17 to 19, and with 12 the H-tree's second
# level drove 17 clusters once the logic grew to 652 flip-flops; with 10 it takes a third level
# and no clock net drives more than 10 (docs/notes/flow-clock-leaf-fanout.md).
export CTS_CLUSTER_SIZE = 10

# Regular-Vt cells, with low-Vt ones for the repair to swap in where a path needs them.
export ASAP7_USE_VT = RVT LVT

# A fixed seed for the detailed router, so that a run repeats.
export OR_SEED = 1
