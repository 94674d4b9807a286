#!/bin/sh
# ----------------------------------------------------------------------------
# reset_test.sh: build and run the controller's Icarus reset test (tests/rtl/reset_test.sv)
# ----------------------------------------------------------------------------
# prints samples, unknown_outputs; exits non-zero when it does not compile, does not run or
# prints no figure; run from the project's root, files in ${RTL_WORK:-build/rtl}
set -eu
command -v iverilog >/dev/null || { echo "iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "vvp not found" >&2; exit 1; }
OUT="${RTL_WORK:-build/rtl}"
mkdir -p "$OUT"
iverilog -g2012 -Wall -Wno-timescale -o "$OUT/reset_test.vvp" tests/rtl/reset_test.sv rtl/sar_ctrl.sv
vvp -n "$OUT/reset_test.vvp" > "$OUT/reset_test.log" 2>&1 || { cat "$OUT/reset_test.log" >&2; exit 1; }
cat "$OUT/reset_test.log"
grep -Eq '^samples = [1-9][0-9]*$' "$OUT/reset_test.log" || { echo "no samples taken" >&2; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$OUT/reset_test.log" || { echo "no unknown_outputs line" >&2; exit 1; }
