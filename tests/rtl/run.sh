#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh: build and run the controller's self-checking Icarus bench
# ----------------------------------------------------------------------------
# exits non-zero unless its closing line says 0 failed; run from the project's root
set -eu
mkdir -p build/rtl
iverilog -g2012 -Wall -Wno-timescale -o build/rtl/tb_sar_ctrl.vvp tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv
vvp -n build/rtl/tb_sar_ctrl.vvp | tee build/rtl/tb_sar_ctrl.log
grep -Eq '^[0-9]+ passed, 0 failed$' build/rtl/tb_sar_ctrl.log
