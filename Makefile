# aub_predictive_sar: build, benches and sign-off.
# Only `signoff run` on each configuration in signoff/ signs off; the other targets are design runs.

SHELL := /bin/bash
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp
CONFIG   := signoff/aub_predictive_sar.toml
CONFIGS  := $(filter-out %.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))
CORNERS  := typ,slow_cold,slow_hot,fast_hot
PYTHON   ?= python3
# the interpreter with KLayout's Python module (and gdstk), for the layout script
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: deps_python deps_layout deps_plots deps_tools all tables cosim synth logic_profile flow layout layout_gds typ corners mismatch testmode testmode_deck model model_params plots datasheet test pytest rtl logic long crossings mosfets signoff pending clean

all: cosim

## Set-up: each target installs the Python packages it imports into the interpreter that runs it
## (pip, from PyPI), and stops with a message naming a missing machine tool
deps_python:
	@$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy \
	  || { echo "set-up: pytest and numpy are missing for $(PYTHON); install them: $(PYTHON) -m pip install pytest numpy" >&2; exit 1; }
deps_layout:
	@[ -x "$(PYTHON_EXE)" ] || { echo "set-up: $(PYTHON_EXE), the Python with KLayout's module, is missing (set PYTHON_EXE)" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "set-up: KLayout's Python module is missing for $(PYTHON_EXE); set PYTHON_EXE to the interpreter that has it, or install it: $(PYTHON_EXE) -m pip install klayout" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import gdstk' 2>/dev/null || $(PYTHON_EXE) -m pip install -q --disable-pip-version-check gdstk \
	  || { echo "set-up: gdstk is missing for $(PYTHON_EXE); install it: $(PYTHON_EXE) -m pip install gdstk" >&2; exit 1; }
deps_plots: deps_python
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib \
	  || { echo "set-up: matplotlib is missing for $(PYTHON); install it: $(PYTHON) -m pip install matplotlib" >&2; exit 1; }
deps_tools:
	@for tool in signoff ngspice iverilog vvp; do command -v $$tool >/dev/null \
	  || { echo "set-up: $$tool is not installed on this machine (the kit's tool image provides it)" >&2; exit 1; }; done

## DC tables of the kit's devices at every corner (gm/ID, ID/W, gm/gds, fT, switch Ron, inverter delay)
tables:
	$(PYTHON) tools/tables.py

## The controller compiled for ngspice's d_cosim (Icarus)
cosim: build/cosim/sar_ctrl.vvp
build/cosim/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv | deps_tools
	mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

## The controller synthesised to sg13g2_stdcell, and its transistor-level netlist for the power bench
synth: build/synth/sar_ctrl.spice
build/synth/sar_ctrl.spice: rtl/sar_ctrl.sv tools/synth_ctrl.sh tools/gates_to_spice.py
	bash tools/synth_ctrl.sh

## The chip's logic current on the shared supply for every supply bench (benches/logic_profile.inc,
## generated: the synthesised controller's recorded charge per clock edge plus an allowance)
logic_profile: benches/logic_profile.inc
benches/logic_profile.inc: tools/logic_profile.py build/synth/sar_ctrl.spice
	$(PYTHON) tools/logic_profile.py

## The drawn track-and-hold core: the layout script (build/layout/th_core.gds, doc/th_core_layout.png)
layout_gds: build/layout/th_core.gds
build/layout/th_core.gds: layout/th_core.py layout/drawkit.py spice/th_core.spice spice/th_net.spice spice/ota.spice spice/cmfb.spice | deps_layout
	$(PYTHON_EXE) layout/th_core.py

## ... then its DRC, LVS, extraction and its row on the extracted core (signoff/th_core.toml)
layout: layout_gds
	signoff run signoff/th_core.toml

## 8 samples of a -1 dBFS 3/8 fs sine at the typical corner, codes printed
typ: deps_tools deps_python cosim layout_gds
	signoff sim $(CONFIG) sine --corner typ

## the same at every corner
corners: cosim layout_gds
	signoff sim $(CONFIG) sine --corner $(CORNERS)

## the fixed-seed mismatch set on the track-and-hold and the comparator (offset row, 30 samples at typ)
mismatch: cosim layout_gds
	signoff sim $(CONFIG) offset --corner typ

## test mode on the macro at the typical corner: the DAC forced to CODE, a slow input ramp across
## its transition, the decision stream printed and the transition found from it and from normal
## conversion of the same levels (benches/testmode.sp; figures in build/testmode)
CODE ?= 512
testmode: cosim layout_gds
	signoff sim long/aub_predictive_sar_long.toml testmode --corner typ --at tcode=$(CODE) --out build/testmode -j 1

## the test-mode deck, generated (benches/testmode.sp)
testmode_deck:
	$(PYTHON) tools/testmode_deck.py

## The real-number model (model/, around rtl/sar_ctrl.sv, in Icarus): 4096 samples of a -1 dBFS
## sine at bin 1843 (SNDR), and a ramp over full scale, ~16 samples a code (INL, DNL).
## MODEL_PARAMS defaults to the committed typical parameters, model/typ.params.
MODEL_PARAMS ?= model/typ.params
MODEL_SRC := model/tb_model.sv model/aub_sar_model.sv model/th_model.sv model/cdac_model.sv \
             model/comp_model.sv rtl/sar_ctrl.sv
build/model/tb_model.vvp: $(MODEL_SRC) model/params.svh
	mkdir -p build/model
	iverilog -g2012 -I model -o $@ $(MODEL_SRC)
model: deps_python build/model/tb_model.vvp
	@echo "== model: parameters $(MODEL_PARAMS)"; head -3 $(MODEL_PARAMS)
	$(PYTHON) -m aub_sar.model check $(MODEL_PARAMS)
	vvp -n build/model/tb_model.vvp +params=$(MODEL_PARAMS) +stim=sine +samples=4096 +bin=1843 \
	  +dbfs=-1 +step_ps=1000 +out=build/model/sine.codes +vs_out=build/model/sine.vs
	vvp -n build/model/tb_model.vvp +params=$(MODEL_PARAMS) +stim=ramp +samples=16384 +ramp_v=0.51 \
	  +step_ps=50000 +out=build/model/ramp.codes
	@echo "== model: figures of the real-number model with the parameters above; its noise is an"
	@echo "   estimate (kT/C of Ch, Ce and the DAC's top plates, OTA and comparator noise as given)"
	$(PYTHON) -m aub_sar.model analyse --sine build/model/sine.codes --samples 4096 --bin 1843 \
	  --ramp build/model/ramp.codes --ramp-samples 16384

## model/typ.params from model/typ_figures.txt and the netlists (generated; committed)
model_params:
	$(PYTHON) tools/model_params.py model/typ_figures.txt model/typ.params

## The datasheet's plots (tools/plots.py): doc/model_spectrum.png and doc/model_inl_dnl.png from
## make model's codes, doc/loop_hold.png from the stability bench's loop_hold.txt at typ in the
## signoff build folder SIGNOFF_BUILD. RUN names that run on the plots and in the datasheet
## (default: the folder and its report's date), MODEL_RUN the model's run. Needs matplotlib
## (python3 -m pip install matplotlib): without it the target fails, no plot is skipped.
SIGNOFF_BUILD ?= build/signoff
RUN ?=
MODEL_RUN ?=
plots: deps_plots model
	$(PYTHON) tools/plots.py --signoff-build $(SIGNOFF_BUILD) --model-build build/model \
	  --run "$(RUN)" --model-run "$(MODEL_RUN)" --out doc

## doc/datasheet.md (generated by tools/datasheet.py) from the sources, signoff/pending and the
## signoff build folder SIGNOFF_BUILD of both configurations, after the plots:
## make datasheet RUN="CI run of 2026-12-25, commit abc1234"
datasheet: plots
	$(PYTHON) tools/datasheet.py --signoff-build $(SIGNOFF_BUILD) --model-build build/model \
	  --run "$(RUN)" --model-run "$(MODEL_RUN)" --doc doc --out doc/datasheet.md

pytest: deps_python
	$(PYTHON) -m pytest -q tests

## the controller's self-checking Icarus bench (reset in mid-frame, valid, no X after reset),
## its reset test, and the logic bench around an ideal converter
rtl: logic
	bash tests/rtl/run.sh
	sh tests/rtl/reset_test.sh

## the logic bench (row logic_bench): codes of a ramp, reset in mid-frame, test mode in and out,
## err on an unresolved decision; fails here unless it prints failures = 0
logic:
	LOGIC_WORK=build/logic sh tests/rtl/logic_bench.sh
	@grep -q '^failures = 0$$' build/logic/logic_tb.log || { echo "logic bench: failures" >&2; exit 1; }

## the controller through the kit's stock OpenROAD flow, slow and fast corners (build/flow)
flow:
	sh flow/run.sh

## pytest and the controller's Icarus bench, then `signoff run` whole on each configuration in signoff/
## (the configurations run side by side, each into its own log, printed whole when all have ended)
test: deps_tools pytest rtl cosim synth layout_gds
	@mkdir -p build/test; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/test/$$name.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; status=0; for p in $$pids; do \
	  pid=$${p%%:*}; config=$${p#*:}; name=$$(basename $$config .toml); \
	  wait $$pid || status=1; \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	done; exit $$status

## a long run outside CI: make long BENCH=ripple_4m7 CORNER=typ (SAMPLES=2 for ripple_mismatch);
## the results table is doc/long_runs.md
BENCH   ?= ripple_4m7
CORNER  ?= typ
SAMPLES ?=
long: cosim layout_gds
	signoff sim long/aub_predictive_sar_long.toml $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES)) \
	  --out build/long/$(BENCH)_$(CORNER)

## the blocks' short benches at the crossings of the ranges outside the lock's corners (long/crossings.toml)
CROSSINGS := ff_lowv_hot,ff_passives_wcs,ss_passives_bcs,ss_passives_bcs_hot
crossings: layout_gds
	signoff sim long/crossings.toml bias phasegen comparator stability --corner $(CROSSINGS) --out build/crossings

## MOSFETs of each block of the macro; EXTRACTED=path counts the drawn core from its extraction
## (a signoff run's netlists/th_core.spice)
PDK_ROOT ?= /opt/pdk
MOSFET_FILES := spice/aub_sar.spice spice/th.spice spice/th_core.spice spice/th_net.spice spice/ota.spice \
  spice/cmfb.spice spice/bias.spice spice/cdac.spice spice/preamp.spice spice/latch.spice spice/phasegen.spice \
  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
EXTRACTED ?=
mosfets:
	$(PYTHON) tools/mosfet_count.py aub_sar $(MOSFET_FILES) $(if $(EXTRACTED),--extracted th_core=$(EXTRACTED))

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet)"; cat signoff/pending

clean:
	rm -rf build
