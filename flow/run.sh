#!/usr/bin/env bash
# fpd_seq through the kit's stock ORFS flow ($FLOW_HOME, platform ihp-sg13g2), the flow's DRC step
# and the kit's KLayout DRC on the routed GDS, sign-off timing at the slow and fast library corners
# (flow/sta.tcl), then the figures (tools/flow_figures.py).
#   flow/run.sh [WORK]        WORK defaults to build/flow; the flow bench gives $SIGNOFF_DIR/flow
# WORK is emptied first: every run makes its own results and reuses nothing. The flow's own
# `make lvs` checks nothing as installed (the platform names no LVS deck: it writes "LVS not
# supported on this platform" and exits 0), so it is not run, and no LVS of the block is made.
# Two threads (NUM_CORES=2). Exit status non-zero if any step fails or a report is missing.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
fail() { [ -f "${2:-}" ] && tail -n 30 "$2" >&2; echo "flow/run.sh: $1" >&2; exit "${3:-1}"; }
case "$work" in
  "$root"/build/*|"${SIGNOFF_DIR:-/nonexistent}"/*) ;;
  *) fail "$work is neither under build/ nor in the bench's folder" "" 2 ;;
esac
for var in FLOW_HOME PDK_ROOT PYTHON_EXE; do
  [ -n "${!var:-}" ] || fail "$var (the kit's flow, the kit, KLayout's Python) is not set" "" 2
done
mkdir -p "$work"
rm -rf "${work:?}"/*
start=$(date +%s)

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" >"$work/flow.log" 2>&1 || fail "the flow failed" "$work/flow.log"
"${orfs[@]}" drc >"$work/drc.log" 2>&1 || fail "the flow's DRC step failed" "$work/drc.log"
results="$work/results/ihp-sg13g2/fpd_seq/base"

# The kit's own KLayout DRC (main and extra rule sets, one process) on the routed GDS, without its
# density rules, which judge the finished chip after its fill. It exits 1 when it finds a
# violation, which the figures count; any other status is a failure.
rc=0
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=fpd_seq --run_dir="$work/kit_drc" --mp=1 \
  --no_density --density_thr=1 >"$work/kit_drc.log" 2>&1 || rc=$?
[ "$rc" -le 1 ] || fail "the kit's DRC failed" "$work/kit_drc.log"
echo "$rc" >"$work/kit_drc/status"

lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for corner in slow fast; do
  case $corner in
    slow) liberty="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  FLOW_CORNER=$corner FLOW_LIB="$liberty" FLOW_ODB="$results/6_final.odb" \
    FLOW_SPEF="$results/6_final.spef" FLOW_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
    >"$work/sta_$corner.log" 2>&1 || fail "timing at $corner failed" "$work/sta_$corner.log"
done
echo "flow/run.sh: flow, DRC and timing took $(( $(date +%s) - start )) s on 2 threads" >&2
python3 "$root/tools/flow_figures.py" "$work"
