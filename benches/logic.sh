#!/usr/bin/env bash
# logic: the logic's bench. Builds the self-checking testbench tb/tb_gsc_ctrl.sv with the RTL
# of rtl/ and runs it under Verilator (--binary --timing --coverage-line) and under Icarus
# (-g2012), each from its own folder in $SIGNOFF_DIR (or a temporary folder when unset).
# Prints
#   failures = N            failed checks of the Verilator run plus those of the Icarus run
#                           (each run's "tb_failures", read only after its "tb_done")
#   line_coverage_pct = X   Verilator line coverage of rtl/ (verilator_coverage --write-info,
#                           lines with a count over lines listed). Counted: the lines that
#                           --coverage-line instruments in the rtl/*.sv files, i.e. the
#                           procedural code of every block: gsc_regs, gsc_seq, gsc_accum,
#                           gsc_phacq, gsc_divcount, gsc_watchdog, gsc_bandsearch, gsc_helper,
#                           gsc_lockdet, gsc_lms, gsc_ofstrim, gsc_pgcal and gsc_ctrl's
#                           decision capture. gsc_cosim.sv holds only an instance and
#                           continuous assignments, which carry no line points; the
#                           testbench's own lines are not counted. The
#                           script stops if a file of rtl/ with procedural code is missing
#                           from the coverage data.
# and exits non-zero when a build or a run fails or a figure cannot be read; it prints no
# figure it did not measure. Needs verilator, verilator_coverage and iverilog on PATH.
# The testbench's cases are named after the design review's findings and cases ([R1], [R5],
# [R8], [R9], [case 2], [case 3], [case 4], [pgcal] for R12, [phacq] for the phase acquisition
# in the blanking); the log of each run keeps their lines. Measured 2026-12-21 on this machine:
# 241 s with the pump-gain calibration's cases (about 1.46 million checks a simulator;
# build/lead/logic1), one core each; 146 s with [phacq] added (about 1.48 million checks a
# simulator; build/logic2 of that change); 155 s with the calibration's estimator of
# 2026-12-22 (review R21, M = 128; about 1.84 million checks a simulator; build/logic13c).
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:-$(mktemp -d /tmp/logic.XXXXXX)}
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
RTL=("$ROOT"/rtl/*.sv)
TB=$ROOT/tb/tb_gsc_ctrl.sv
t0=$(date +%s)

fail() { echo "logic: $*" >&2; exit 1; }

# read "tb_failures = N" from a run log, after "tb_done"
tb_failures() {
  grep -q '^tb_done$' "$1" || fail "$2 run did not finish, see $1"
  local n
  n=$(sed -n 's/^tb_failures = \([0-9][0-9]*\)$/\1/p' "$1")
  [ -n "$n" ] || fail "no tb_failures in $1"
  echo "$n"
}

# ---- Verilator, with line coverage
V=$RUN/verilator
rm -rf "$V" && mkdir -p "$V"
( cd "$V" && verilator --binary --timing --coverage-line -j 1 --top-module tb_gsc_ctrl \
    -o tb "$TB" "${RTL[@]}" ) > "$V/build.log" 2>&1 || fail "verilator build failed, see $V/build.log"
( cd "$V" && ./obj_dir/tb ) > "$V/run.log" 2>&1 || fail "verilator run failed, see $V/run.log"
nv=$(tb_failures "$V/run.log" verilator)
[ -f "$V/coverage.dat" ] || fail "no coverage.dat from the verilator run"
verilator_coverage --write-info "$V/coverage.info" "$V/coverage.dat" > "$V/coverage.log" 2>&1 \
  || fail "verilator_coverage failed, see $V/coverage.log"

# ---- Icarus
I=$RUN/icarus
rm -rf "$I" && mkdir -p "$I"
iverilog -g2012 -o "$I/tb.vvp" -s tb_gsc_ctrl "$TB" "${RTL[@]}" > "$I/build.log" 2>&1 \
  || fail "iverilog build failed, see $I/build.log"
grep -qi 'sorry\|error' "$I/build.log" && fail "iverilog build log shows a problem, see $I/build.log"
( cd "$I" && vvp -n tb.vvp ) > "$I/run.log" 2>&1 || fail "icarus run failed, see $I/run.log"
ni=$(tb_failures "$I/run.log" icarus)

# ---- line coverage of rtl/
cov=$(awk -v rtl="$ROOT/rtl/" '
  /^SF:/ { f = substr($0, 4); inrtl = (index(f, rtl) == 1) }
  /^DA:/ && inrtl { split(substr($0, 4), a, ","); n++; if (a[2] > 0) c++; files[f] = 1 }
  END { if (n == 0) exit 1; for (f in files) printf "%s ", f; printf "\n%d %d\n", c, n }
' "$V/coverage.info") || fail "no rtl/ lines in $V/coverage.info"
counted=$(echo "$cov" | head -1)
for f in "${RTL[@]}"; do
  if grep -q '^\s*always' "$f"; then
    case " $counted " in *" $f "*) ;; *) fail "$f has procedural code but no coverage points" ;; esac
  fi
done
read -r covered lines <<< "$(echo "$cov" | tail -1)"
pct=$(awk -v c="$covered" -v n="$lines" 'BEGIN { printf "%.1f", 100 * c / n }')

echo "# verilator: $nv failed of $(sed -n 's/^tb_checks = //p' "$V/run.log") checks;" \
     "icarus: $ni failed of $(sed -n 's/^tb_checks = //p' "$I/run.log")"
echo "# coverage counted in: $(for f in $counted; do basename "$f"; done | sort | tr '\n' ' ')"
echo "# covered lines: $covered of $lines; run folder $RUN; $(( $(date +%s) - t0 )) s"
grep -h '^FAIL' "$V/run.log" "$I/run.log" | head -20 | sed 's/^/# /' || true
echo "failures = $(( nv + ni ))"
echo "line_coverage_pct = $pct"
