#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh: route sar_ctrl through the kit's stock OpenROAD flow and report both corners
# ----------------------------------------------------------------------------
# ORFS, platform ihp-sg13g2, DESIGN_CONFIG flow/config.mk; flow/report.tcl at each corner alone
# results under ${FLOW_WORK:-build/flow}; run from the project's root; exits non-zero when a
# step fails or a figure cannot be read
set -eu
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
command -v openroad >/dev/null || { echo "openroad not found" >&2; exit 1; }
command -v yosys >/dev/null || { echo "yosys not found" >&2; exit 1; }
PROJECT_ROOT=$(pwd)
[ -f "$PROJECT_ROOT/rtl/sar_ctrl.sv" ] || { echo "run from the project's root" >&2; exit 1; }
WORK="$PROJECT_ROOT/${FLOW_WORK:-build/flow}"
JOBS="${FLOW_JOBS:-2}"
export PROJECT_ROOT TMPDIR=/tmp
mkdir -p "$WORK"
rm -rf "$WORK/results" "$WORK/logs" "$WORK/objects" "$WORK/reports"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES="$JOBS" finish > "$WORK/flow.log" 2>&1 || {
  tail -n 40 "$WORK/flow.log" >&2
  echo "the flow failed; its log: $WORK/flow.log" >&2
  exit 1
}
echo "flow_minutes = $(( ( $(date +%s) - start + 30 ) / 60 ))" > "$WORK/flow_time.txt"

RESULTS="$WORK/results/ihp-sg13g2/sar_ctrl/base"
LOGS="$WORK/logs/ihp-sg13g2/sar_ctrl/base"
REPORTS="$WORK/reports/ihp-sg13g2/sar_ctrl/base"
for f in "$RESULTS/6_final.odb" "$RESULTS/6_final.gds" "$RESULTS/1_2_yosys.v" "$REPORTS/5_route_drc.rpt"; do
  [ -f "$f" ] || { echo "missing $f" >&2; exit 1; }
done

# Detailed routing's violations: each one in its report starts with "violation type".
drc=$(grep -c 'violation type' "$REPORTS/5_route_drc.rpt" || true)

PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; rc=1.11 ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; rc=0.89 ;;
  esac
  REPORT_CORNER=$corner REPORT_RC=$rc REPORT_LIB="$PLATFORM_DIR/lib/$lib" REPORT_ODB="$RESULTS/6_final.odb" \
  REPORT_SDC="$PROJECT_ROOT/flow/constraint.sdc" REPORT_OUT="$WORK/report_$corner.txt" REPORT_SPEF="$WORK/sar_ctrl_$corner.spef" \
  PLATFORM_DIR="$PLATFORM_DIR" \
    openroad -no_init -exit "$PROJECT_ROOT/flow/report.tcl" > "$WORK/report_$corner.log" 2>&1 || {
      tail -n 20 "$WORK/report_$corner.log" >&2
      echo "timing at $corner failed; its log: $WORK/report_$corner.log" >&2
      exit 1
    }
done

python3 - "$WORK" "$drc" <<'PY'
import re, sys
work, drc = sys.argv[1], int(sys.argv[2])
figures = {}
for corner in ("slow", "fast"):
    text = open(f"{work}/report_{corner}.txt").read()
    for key in ("setup", "hold", "antenna_nets"):
        m = re.search(rf"^{key} = (\S+)$", text, re.M)
        if not m:
            sys.exit(f"no {key} in {work}/report_{corner}.txt")
        figures[f"{key}_{corner}"] = float(m.group(1))
antenna = int(figures["antenna_nets_slow"])
print(f"route_drc = {drc}")
print(f"route_antenna_nets = {antenna}")
print(f"route_violations = {drc + antenna}")
for corner in ("slow", "fast"):
    print(f"setup_slack_{corner}_ns = {figures['setup_' + corner]:.4f}")
    print(f"hold_slack_{corner}_ns = {figures['hold_' + corner]:.4f}")
PY
