#!/usr/bin/env bash
# cosim_smoke: builds gsc_ctrl's d_cosim wrapper (rtl/gsc_cosim.sv) with `ngspice vlnggen`
# and runs benches/cosim_smoke.sp, which drives it from SPICE sources through adc_bridge and
# reads sel, code and pgain back through dac_bridge. Passes (exit 0) when sel/code step
# through (0,0) (2,51) (4,102) (5,26) (5,77) (6,0) at N = 12.2 after two register writes
# (VREG_WAIT = 4, then CTRL = enable | band_ovr; the last two carry the phase acquisition's
# first step, +1/4 cycle, as cmpq is tied low), pgain reads its reset value 4, and the
# sequencer's edges fall on the expected refo falls; exits non-zero otherwise.
#
#   benches/cosim_smoke.sh               build and run in a fresh folder ($SIGNOFF_DIR or a
#                                        temporary one)
#   benches/cosim_smoke.sh --build DIR   only build DIR/gsc_cosim.so (for the loop deck; the
#                                        build works in DIR/vlnggen and leaves the rest of
#                                        DIR alone); exits non-zero when the build fails
#
# Two facts about vlnggen (ngspice 45) that the build works around:
# - It names the library after the first argument ending in ".v" (with only .sv sources it
#   writes ".so"), so the wrapper is linked in as gsc_cosim.v; Verilator finds the other
#   modules in rtl/ by name (-y). ngspice reads options itself: "--" passes them on.
# - Its C++ shim (verilator_shim.cpp) tests output bits with (1 << i), an int, so a vector
#   wider than 31 bits reads wrong (bits 35..32 came out as bits 3..0). dout is 39 bits: the
#   build copies the shim with (1ULL << i) into its folder and puts that folder first on
#   ngspice's sourcepath (a .spiceinit in the build folder). See docs/notes/rtl-cosim-shim-64bit.md.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RTL=$ROOT/rtl

build() {   # build DIR/gsc_cosim.so; the work goes in DIR/vlnggen, nothing else in DIR moves
  local dir b src
  mkdir -p "$1"
  dir=$(cd "$1" && pwd)
  b=$dir/vlnggen
  src=$(cd "$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/src" && pwd)
  rm -rf "$b" "$dir/gsc_cosim.so"
  mkdir -p "$b/shim/ngspice"
  sed 's/(1 << /(1ULL << /g' "$src/verilator_shim.cpp" > "$b/shim/verilator_shim.cpp"
  grep -q '(1ULL << i)' "$b/shim/verilator_shim.cpp" || {
    echo "cosim_smoke: the shim patch did not apply" >&2; return 1; }
  cp "$src/verilator_main.cpp" "$b/shim/"
  cp "$src"/ngspice/*.h "$b/shim/ngspice/"
  # A relative entry: vlnggen scans sourcepath from the build folder. An absolute one was
  # not taken when the folder's path held a name starting with "loop" (build/lead/loopA:
  # ngspice compiled its own unpatched shim; docs/notes/loop-cosim-build.md).
  echo "set sourcepath = ( ./shim \$sourcepath )" > "$b/.spiceinit"
  ln -s "$RTL/gsc_cosim.sv" "$b/gsc_cosim.v"
  ( cd "$b" && ngspice -- vlnggen -y "$RTL" gsc_cosim.v ) > "$b/build.log" 2>&1 || true
  # vlnggen exits 0 on failure too: the library and a clean log are the test.
  if [ ! -f "$b/gsc_cosim.so" ] || grep -q '%Error' "$b/build.log" \
     || ! grep -q -- "-o verilator_shim.o \(\.\./\)*\(\./\)\?shim/verilator_shim.cpp$" "$b/build.log"; then
    echo "cosim_smoke: build failed, see $b/build.log" >&2
    tail -20 "$b/build.log" >&2
    return 1
  fi
  cp "$b/gsc_cosim.so" "$dir/gsc_cosim.so"
}

if [ "${1:-}" = "--build" ]; then
  build "${2:?usage: cosim_smoke.sh --build DIR}"
  exit 0
fi

BASE=${SIGNOFF_DIR:-$(mktemp -d /tmp/cosim_smoke.XXXXXX)}
RUN=$BASE/cosim_smoke
rm -rf "$RUN"
mkdir -p "$RUN"
t0=$(date +%s)
build "$RUN"
t1=$(date +%s)

# Run the deck through spicelib.run(): it refuses a run whose log shows an error or a failed
# measure. Then check each sample.
rc=0
PYTHONPATH="$ROOT/benches" python3 - "$RUN" "$ROOT/benches/cosim_smoke.sp" <<'PY' || rc=$?
import sys, pathlib, spicelib
run, deck = sys.argv[1], pathlib.Path(sys.argv[2]).read_text()
try:
    log, f = spicelib.run(deck, run, name="cosim_smoke", timeout=300)
except spicelib.SimError as e:
    print(f"cosim_smoke: {e}", file=sys.stderr)
    sys.exit(1)
want = [(0, 0), (2, 51), (4, 102), (5, 26), (5, 77), (6, 0)]   # +1/4 cycle from fall 4 on
bad = 0
for i, (s, c) in enumerate(want):
    if f"sel_{i}" not in f or f"code_{i}" not in f:
        print(f"cosim_smoke: sample {i} not measured", file=sys.stderr)
        sys.exit(1)
    got = (round(f[f"sel_{i}"]), round(f[f"code_{i}"]))
    ok = got == (s, c)
    bad += not ok
    print(f"sample {i}: sel, code = {got[0]}, {got[1]}   want {s}, {c}   {'ok' if ok else 'WRONG'}")
# pgain: PGAIN's reset value 4 on its own three bits (dout[10:8])
if "pgain_0" not in f:
    print("cosim_smoke: pgain_0 not measured", file=sys.stderr)
    sys.exit(1)
ok = round(f["pgain_0"]) == 4
bad += not ok
print(f"pgain = {round(f['pgain_0'])}   want 4   {'ok' if ok else 'WRONG'}")
# edges: the fall at 19, 35, 99 ns, plus the d_cosim and bridge delays (20 ps)
for name, t in (("t_vreg", 19e-9), ("t_ring", 35e-9), ("t_pump", 99e-9)):
    if name not in f:
        print(f"cosim_smoke: {name} not measured", file=sys.stderr)
        sys.exit(1)
    ok = abs(f[name] - t) < 0.1e-9
    bad += not ok
    print(f"{name} = {f[name]*1e9:.3f} ns   want {t*1e9:.0f} ns + delays   {'ok' if ok else 'WRONG'}")
print(f"cosim_smoke_failures = {bad}")
sys.exit(1 if bad else 0)
PY
echo "cosim_smoke: build $((t1 - t0)) s, run $(( $(date +%s) - t1 )) s, folder $RUN"
exit $rc
