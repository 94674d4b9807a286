#!/bin/sh
# ------------------------------------------------------------------------------------------
# logic_bench.sh: build and run the controller's self-checking logic bench in Icarus
# ------------------------------------------------------------------------------------------
# Prints the bench's figures (failures, checks, codes_compared, ...). Exits non-zero when it
# does not compile, does not run to its end or prints no failures line; a bench that ran
# exits 0 whatever its failures, which its row judges. Run from the project's root; files go
# to $LOGIC_WORK, else $SIGNOFF_DIR (a signoff run), else build/logic.
#   CONVERTER      module around the controller (default model_converter: the real-number
#                  model's blocks; ideal_converter is the ideal one)
#   CONVERTER_SRC  its source files (default the model's)
#   MODEL_PARAMS   the model's parameter file (default model/typ.params)
#   CODE_TOL       LSB allowed between a valid code and the code of the same sample from the
#                  converter run alongside with its noise off (default 1 with the model, whose
#                  noise moves a code by one LSB at most with model/typ.params; 0 with the
#                  ideal converter)
set -eu
command -v iverilog >/dev/null || { echo "iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "vvp not found" >&2; exit 1; }
OUT="${LOGIC_WORK:-${SIGNOFF_DIR:-build/logic}}"
CONVERTER="${CONVERTER:-model_converter}"
if [ "$CONVERTER" = model_converter ]; then
  CONVERTER_SRC="${CONVERTER_SRC:-tests/rtl/model_converter.sv model/th_model.sv model/cdac_model.sv model/comp_model.sv}"
  CODE_TOL="${CODE_TOL:-1}"
else
  CONVERTER_SRC="${CONVERTER_SRC:-tests/rtl/ideal_converter.sv}"
  CODE_TOL="${CODE_TOL:-0}"
fi
MODEL_PARAMS="${MODEL_PARAMS:-model/typ.params}"
[ -f "$MODEL_PARAMS" ] || { echo "$MODEL_PARAMS not found" >&2; exit 1; }
mkdir -p "$OUT"
# shellcheck disable=SC2086  # CONVERTER_SRC may list several files
iverilog -g2012 -Wall -Wno-timescale -I model -DCONVERTER="$CONVERTER" -DCODE_TOL="$CODE_TOL" \
  -s logic_tb -o "$OUT/logic_tb.vvp" tests/rtl/logic_tb.sv $CONVERTER_SRC rtl/sar_ctrl.sv
vvp -n "$OUT/logic_tb.vvp" +params="$MODEL_PARAMS" > "$OUT/logic_tb.log" 2>&1 || { cat "$OUT/logic_tb.log" >&2; exit 1; }
cat "$OUT/logic_tb.log"
grep -Eq '^checks = [1-9][0-9]*$' "$OUT/logic_tb.log" || { echo "no checks line: the bench did not run to its end" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$OUT/logic_tb.log" || { echo "no failures line" >&2; exit 1; }
