#!/usr/bin/env bash
# flow.sh: the logic gsc_ctrl from RTL to routed layout on ASAP7, with OpenROAD-flow-scripts
# (Yosys, OpenROAD place and route, OpenRCX), then timed afresh with OpenSTA, one Liberty corner a
# session (flow/figures.tcl). A command bench with no corner: the Liberty corners are the cells'.
#
#   bash benches/flow.sh        (from the project's root; $FLOW_HOME is the flow's install)
#
# Works in $SIGNOFF_DIR, or in a new temporary folder when that is unset, and builds everything
# there from the sources (rtl/gsc_*.sv but the d_cosim wrapper, flow/config.mk,
# flow/constraint.sdc). Prints, as "name = number":
#   setup_slack_ns   worst setup (and recovery) slack at 250 MHz, slow corner, routed
#   hold_slack_ns    worst hold (and removal) slack, fast corner, routed
#   violations       routing DRC + max slew + max capacitance + max fanout violations
#                    (each electrical kind counted at the slow and the fast corner; the larger)
#   power_mw         power of the routed logic at 250 MHz, typical Liberty corner (TT, 0.7 V, 25 C),
#                    OpenSTA's default activity
# and exits non-zero, printing only what it measured, when a step fails or a figure is missing.
# Measured 2026-12-21 (`NUM_CORES=4 bash benches/flow.sh`, the whole logic with the pump-gain
# calibration: 636 + 16 flip-flops, 820 um2 of cells at synthesis, 30 % utilisation): 25.3 min
# on a machine loaded with five ngspice runs, of which detailed routing 11.8 min, global routing
# 2.3 min, floorplan 1.2 min (build/lead/flow3). At 40 % utilisation the routing of the logic
# before the calibration took 18 minutes in the clean-clone sign-off run of 2026-12-21 05:18.
# The estimator of 2026-12-22 (review R21) synthesises to 883 um2, 660 + 16 flip-flops (the
# synth step alone, 01:36, flow/config.mk); its whole flow was not run by hand.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
config="$root/flow/config.mk"
sdc="$root/flow/constraint.sdc"

fail() { echo "flow.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for f in "$config" "$sdc" "$root/flow/figures.tcl" "$root/rtl/gsc_ctrl.sv"; do
  [ -f "$f" ] || fail "missing $f"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  run="$SIGNOFF_DIR"
else
  run="$(mktemp -d /tmp/gsc_flow.XXXXXX)"
fi
mkdir -p "$run" && run="$(cd "$run" && pwd)" || fail "cannot make the run folder"

# Yosys's abc hangs with a long TMPDIR or with TERM unset.
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"
# Four threads, as in the measured run above: under signoff a bench sees one core (`nproc`
# gave 1 in the clean-clone run of 2026-12-20, 18:43), and the whole logic's routing on one
# thread overran the bench's time (docs/notes/flow-one-core.md).
all_cores=$(nproc --all)
export NUM_CORES="${NUM_CORES:-$(( all_cores < 4 ? all_cores : 4 ))}"
cd "$run" || fail "cannot enter $run"

make_flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" "$@"
}

# A clean build: the flow's own folders start empty, so that nothing of an earlier run is reused.
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"

start=$(date +%s)
echo "flow.sh: building in $run with $NUM_CORES cores (log: $run/flow.log)" >&2
make_flow > "$run/flow.log" 2>&1 || { tail -n 40 "$run/flow.log" >&2; fail "the flow failed (see $run/flow.log)"; }

flow_var() { make_flow "print-$1" 2>/dev/null | sed -n "s/^$1: //p"; }
results="$(flow_var RESULTS_DIR)"
logs="$(flow_var LOG_DIR)"
reports="$(flow_var REPORTS_DIR)"
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -f "$f" ] || fail "the flow left no $f"
done

# One OpenSTA session for each Liberty corner, each appending "name value" lines.
figures="$run/figures.txt"
: > "$figures"
for corner in slow fast typ; do
  GSC_CORNER="$corner" GSC_SDC="$sdc" GSC_FIGURES="$figures" \
    make_flow run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM="figures_$corner" \
    > "$run/figures_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed (see $run/figures_$corner.log)"
  grep -q "^Error\|^\[ERROR" "$run/figures_$corner.log" \
    && fail "timing at the $corner corner stopped on an error (see $run/figures_$corner.log)"
done
minutes=$(awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "%.1f", (e - s) / 60 }')
echo "flow.sh: flow and timing took $minutes min" >&2

# A value from figures.txt; the larger where two corners wrote it.
value() { awk -v n="$1" '$1 == n { if (!seen || $2 > v) v = $2; seen = 1 } END { if (seen) print v }' "$figures"; }

# Routing DRC: the router's own count, and the entries of its report if that says more.
drc="$(python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'EOF'
import json, os, sys
metrics = json.load(open(sys.argv[1]))
count = metrics.get("detailedroute__route__drc_errors")
if count is None:
    sys.exit(0)
listed = 0
if os.path.exists(sys.argv[2]):
    listed = sum(1 for line in open(sys.argv[2]) if line.startswith("violation type"))
print(max(int(count), listed))
EOF
)"

status=0
setup="$(value setup_slack_ns)"
hold="$(value hold_slack_ns)"
power="$(value power_mw)"
slew="$(value max_slew_violations)"
cap="$(value max_cap_violations)"
fanout="$(value max_fanout_violations)"
clean="$(value constraints_clean)"

[ "$clean" = "1" ] || { echo "flow.sh: check_setup found unclocked or unconstrained paths (see $run/figures_typ.log)" >&2; status=1; }

[ -n "$setup" ] && printf 'setup_slack_ns = %.4f\n' "$setup" || { echo "flow.sh: no setup slack" >&2; status=1; }
[ -n "$hold" ] && printf 'hold_slack_ns = %.4f\n' "$hold" || { echo "flow.sh: no hold slack" >&2; status=1; }
if [ -n "$drc" ] && [ -n "$slew" ] && [ -n "$cap" ] && [ -n "$fanout" ]; then
  echo "flow.sh: routing DRC $drc, max slew $slew, max capacitance $cap, max fanout $fanout" >&2
  echo "violations = $((drc + slew + cap + fanout))"
else
  echo "flow.sh: a violation count is missing (DRC '$drc', slew '$slew', cap '$cap', fanout '$fanout')" >&2
  status=1
fi
[ -n "$power" ] && printf 'power_mw = %.4f\n' "$power" || { echo "flow.sh: no power" >&2; status=1; }
exit $status
