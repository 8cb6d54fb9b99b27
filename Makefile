# txpll

PYTHON ?= python3
CORNER ?= tt

all: model-typical

# Behavioural model from reset at typical, from model/typical.inc (about a minute)
model-typical:
	$(PYTHON) model/behaviour.py typical

# Model bench at one corner, both references, block runs included
model-bench:
	mkdir -p build
	signoff sim signoff/txpll.toml model --corner $(CORNER) | tee build/model_$(CORNER).log

# Parameter include of the typical model for the logic bench, from a fresh model bench at tt
model-include:
	signoff sim signoff/txpll.toml model --corner tt || true
	$(PYTHON) model/behaviour.py idle-include build/signoff/txpll.sim.model/spec/model/tt_fref_mhz_234.375/txpll_model.inc model/typical.inc "make model-include" "signoff sim signoff/txpll.toml model --corner tt, folder tt_fref_mhz_234.375, schematic blocks"

# Control logic bench around the typical model, with the Icarus reset test
logic:
	mkdir -p build
	signoff sim signoff/txpll.toml logic --corner tt | tee build/logic.log

# Phase condition of LOCK in Icarus, with detector pulses inside and beyond the window (seconds)
LOGIC_PHASE_DIR = build/logic_phase
logic-phase:
	mkdir -p $(LOGIC_PHASE_DIR)
	iverilog -g2012 -I tb -o $(LOGIC_PHASE_DIR)/phase.vvp tb/txpll_ctrl_phase_tb.sv $(sort $(wildcard rtl/*.sv))
	for lag in 50 400; do \
		vvp -n $(LOGIC_PHASE_DIR)/phase.vvp +lag_ps=$$lag || { echo "logic-phase: FAIL at $$lag ps of lag"; exit 1; }; \
	done

# Control logic through the ORFS flow, DRC and timing at slow and fast (about 7 minutes on 2 cores)
flow:
	mkdir -p build
	( signoff sim signoff/txpll.toml flow --corner tt; echo $$? > build/flow.status ) 2>&1 | tee build/flow.log
	exit $$(cat build/flow.status)

# Picture of the routed logic from the last make flow
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
flow-plot:
	$(KLAYOUT_PYTHON) flow/plot.py

# Closed loop at typical, the two runs of the sign-off and the model's step
# signoff sim exits non-zero while a row of the bench is unmeasured, so the lock rows are read from its output.
loop:
	mkdir -p build
	signoff sim signoff/txpll.toml loop --corner tt | tee build/loop_tt.log
	grep -E "^row (lock_typical|power|model_agreement)," build/loop_tt.log

# Whole transistor loop for 1.0 us at one corner, outside CI (about 40 CPU minutes), and the model from the same
# start: model_agreement is then read against the whole transistor loop
loop-full: layout
	mkdir -p build
	status=0; signoff sim signoff/txpll.toml loop --corner $(CORNER) -D loop_run=full --out build/loop_full/$(CORNER) \
		> build/loop_full_$(CORNER).log 2>&1 || status=$$?; \
	cat build/loop_full_$(CORNER).log; grep -q -E "^row (lock_typical|lock_corners)," build/loop_full_$(CORNER).log \
		|| exit 1; exit $$status

# Static phase error of 30 mismatch samples at one corner, outside CI for the fast corner (about 400 CPU s)
SPE_SEED ?= 1
spe-samples:
	mkdir -p build
	status=0; signoff sim signoff/txpll.toml spe --corner $(CORNER) --samples 30 --seed $(SPE_SEED) \
		--out build/spe_samples/$(CORNER)_$(SPE_SEED) > build/spe_samples_$(CORNER)_$(SPE_SEED).log 2>&1 || status=$$?; \
	cat build/spe_samples_$(CORNER)_$(SPE_SEED).log; exit $$status

# Model over 16 references across the range at every corner, table in build/reference_sweep.csv
# signoff writes each corner's header and cells, and the sweep runs two corners at a time.
SWEEP_CORNERS ?= tt slow fast
reference-sweep: layout
	mkdir -p build
	for corner in $(SWEEP_CORNERS); do \
		signoff sim signoff/txpll.toml sweep_netlist --corner $$corner > build/sweep_netlist_$$corner.log 2>&1 \
			|| { cat build/sweep_netlist_$$corner.log; exit 1; }; \
	done
	$(PYTHON) model/sweep.py run $(SWEEP_CORNERS)

.PHONY: reference-sweep

# Bring-up program, and the oscillator and logic that it runs in the model
bringup:
	$(MAKE) -C bringup
	$(PYTHON) bringup/prepare.py build/bringup/models

# Bring-up cases in the typical model, logs in build/bringup (about 5 CPU minutes)
bringup-runs: bringup
	bringup/cases.sh

.PHONY: bringup bringup-runs

# Start-up from EN low at one corner, bands 8 and 0, VCTRL from either rail and the pump's bias
# The crossing corner slow_cold is in signoff/crossings.toml.
STARTUP_CONFIG = $(if $(filter slow_cold,$(CORNER)),signoff/crossings.toml,signoff/txpll.toml)
startup:
	mkdir -p build
	status=0; signoff sim $(STARTUP_CONFIG) startup --corner $(CORNER) > build/startup_$(CORNER).log 2>&1 || status=$$?; \
	cat build/startup_$(CORNER).log; exit $$status

# Block benches at the crossing corners, two runs at a time, table in build/crossings.csv
# The divider is drawn first, because the vco and div benches simulate its extracted layout.
crossings: layout
	$(PYTHON) benches/crossings.py $(BENCHES)

# Tuning, lock, model and phase noise plots from fresh runs
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) model/plots.py
	$(PYTHON) model/model_plots.py

# Divider layout from the kit's PCells, and its picture
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/cml_div2.py

layout-plot: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py

# Unit tests, then the divider's and the whole sign-off
# The layout is drawn first, because both configurations simulate the extracted divider.
test:
	$(PYTHON) -m pytest -v tests
	$(MAKE) layout
	status=0; signoff run signoff/cmldiv.toml || status=$$?; \
	signoff run signoff/txpll.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

.PHONY: all model-typical model-bench model-include logic logic-phase flow flow-plot loop loop-full spe-samples startup crossings plots layout layout-plot test
