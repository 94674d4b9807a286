#!/bin/sh
# ----------------------------------------------------------------------------
# synth_ctrl.sh: synthesise sar_ctrl to sg13g2_stdcell at the typical Liberty corner, then its SPICE netlist
# ----------------------------------------------------------------------------
# out: build/synth/sar_ctrl.v, sar_ctrl.spice, synth.log, stat.txt; run from the project's root
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
[ -f "$LIB" ] || { echo "missing Liberty $LIB" >&2; exit 1; }
[ -f "$CELLS" ] || { echo "missing cell netlists $CELLS" >&2; exit 1; }
OUT=build/synth
mkdir -p "$OUT"
export TMPDIR=/tmp
yosys -q -l "$OUT/synth.log" -p "
read_liberty -lib $LIB
read_slang rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl
synth -top sar_ctrl -flatten
dfflegalize -cell \$_DFF_PN0_ 01
dfflibmap -liberty $LIB
abc -liberty $LIB
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
tee -o $OUT/stat.txt stat -liberty $LIB
write_verilog -noattr -noexpr $OUT/sar_ctrl.v
"
python3 tools/gates_to_spice.py "$OUT/sar_ctrl.v" "$CELLS" "$OUT/sar_ctrl.spice"
