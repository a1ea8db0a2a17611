# pumice-boost build and checks

CELLS := lna_core lna_bias lna_ctrl lna_power
CONFIG := signoff/pumice_boost.toml
BENCHES := ac noise twotone wake supply loop startup
CROSSINGS := ss_hot_res_low ff_hot_1v62_res_high ff_hot_res_high ss_cold_res_low ff_cold sf_cold fs_cold tt_hot_1v62
CELL_BENCHES := bias_op ctrl_wake ctrl_glitch ctrl_powerup ctrl_sleep ctrl_mode power_switch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
RECORDED_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_hot_1v62
RECORDED_JOBS ?= 2
RECORDED_HOLD_JOBS ?= 1
comma := ,
space := $(subst ,, )

MODEL_FIT_DIR ?= build/model_fit
MODEL_FIT_JOBS ?= 2
MODEL_GRID := $(shell sed -n 's/^name = "\(fit_[^"]*\)"/\1/p' runs/model_fit.toml | paste -sd, -)
MODEL_LARGE_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_hot_1v62

.PHONY: all netlists layout picture venv model model-fit typical cells test budget recorded crossings touchstone datasheet signoff check clean

all: netlists venv

# netlists of the leaf cells
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $*"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# layout of lna_core, drawn by the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/lna_core.mag

build/layout/lna_core.mag: layout/lna_core.tcl
	@echo "drawing lna_core"
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -f $@ || { echo "magic wrote no $@"; exit 1; }

# picture of the layout for the documents
picture: layout
	$(PYTHON_EXE) doc/layout_picture.py build/layout/lna_core.gds doc/lna_core_layout.png

# Verilog-A model
model: build/model/pumice_boost.osdi

build/model/pumice_boost.osdi: model/pumice_boost.va
	@command -v openvaf > /dev/null || { echo "openvaf is not installed"; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@
	@test -f $@ || { echo "openvaf wrote no $@"; exit 1; }

# model fit on the extracted core, outside CI: the supply and temperature grid for the small-signal
# figures and the off current, the five corners for IIP3 and wake-up, each in the full mode and
# again with LP high
model-fit: netlists layout venv model
	@rm -rf $(MODEL_FIT_DIR)
	@status=0; \
	for bench in model_data model_supply; do \
		echo "== $$bench on the grid, full and low-power"; \
		signoff sim runs/model_fit.toml $$bench --corner $(MODEL_GRID) --samples 0 -j $(MODEL_FIT_JOBS) \
			--at lp=0,1 --out $(MODEL_FIT_DIR)/$$bench || status=1; \
	done; \
	for bench in twotone wake; do \
		echo "== $$bench at $(MODEL_LARGE_CORNERS), full and low-power"; \
		signoff sim runs/model_fit.toml $$bench --corner $(MODEL_LARGE_CORNERS) --samples 0 -j $(MODEL_FIT_JOBS) \
			--at lp=0,1 --out $(MODEL_FIT_DIR)/$$bench || status=1; \
	done; \
	echo "== fit"; \
	$(PYTHON) -m pumice.model_fit $(MODEL_FIT_DIR) || exit 1; \
	exit $$status

# Python environment for the measurements
venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# every bench once at the typical corner
typical: netlists layout venv model
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# block testbenches at the typical corner
cells: netlists layout model
	@for bench in $(CELL_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# measurement and budget tests
test: venv model
	$(PYTHON) -m pytest

# noise budget beside .noise at tt and ff_hot, on the extracted core
budget: netlists layout venv model
	@for corner in tt ff_hot; do \
		signoff sim $(CONFIG) budget --corner $$corner --samples 0 > /dev/null || exit 1; \
		$(PYTHON) -m pumice.budget build/signoff/pumice_boost.sim.budget/spec/budget/$$corner || exit 1; \
	done

# every bench once at each crossing of the corners, outside CI, CROSSING_JOBS simulations at a time
CROSSING_JOBS ?= 2

crossings: netlists layout venv model
	@status=0; \
	for bench in $(BENCHES); do \
		echo "== $$bench at the crossings"; \
		signoff sim runs/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 -j $(CROSSING_JOBS) \
			--out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# recorded runs outside CI on the extracted core: supply ramps, EN low pulses and intervals,
# RECORDED_JOBS simulations at a time and RECORDED_HOLD_JOBS more for the intervals
# (make recorded RECORDED_JOBS=5 RECORDED_HOLD_JOBS=3 on 8 cores)
recorded: netlists layout venv model
	@mkdir -p build/recorded
	@echo "== wake_hold with 10 us and 1 ms EN low intervals, beside the others"; \
	signoff sim runs/recorded.toml wake_hold --corner $(RECORDED_CORNERS) --at hold_us=10,1000 -j $(RECORDED_HOLD_JOBS) \
		--out build/recorded/wake_hold > build/recorded/wake_hold.log 2>&1 & hold=$$!; \
	status=0; \
	echo "== startup with 1 us and 100 us ramps"; \
	signoff sim runs/recorded.toml startup --corner $(RECORDED_CORNERS) --at ramp_us=1,100 -j $(RECORDED_JOBS) \
		--out build/recorded/startup || status=1; \
	echo "== supply with LP held at half the supply"; \
	signoff sim runs/recorded.toml supply --corner $(RECORDED_CORNERS) --samples 0 --at lp=0.5 -j $(RECORDED_JOBS) \
		--out build/recorded/supply_lp_half || status=1; \
	echo "== wake_pulse with 5, 20 and 100 ns EN low pulses"; \
	signoff sim runs/recorded.toml wake_pulse --corner $(RECORDED_CORNERS) --at pulse_ns=5,20,100 -j $(RECORDED_JOBS) \
		--out build/recorded/wake_pulse || status=1; \
	echo "== the model in the same ramps and pulses"; \
	signoff sim runs/recorded.toml startup_model --corner $(RECORDED_CORNERS) --at ramp_us=1,100 -j 1 \
		--out build/recorded/startup_model || status=1; \
	signoff sim runs/recorded.toml wake_pulse_model --corner $(RECORDED_CORNERS) --at pulse_ns=5,20,100 -j 1 \
		--out build/recorded/wake_pulse_model || status=1; \
	wait $$hold || status=1; \
	cat build/recorded/wake_hold.log; \
	exit $$status

# two-port S-parameters with noise at the five corners, outside CI
touchstone: netlists layout venv model
	signoff sim runs/datasheet.toml sparameters --corner $(RECORDED_CORNERS) --samples 0 -j 2 \
		--out build/touchstone/run
	@mkdir -p build/touchstone
	cp build/touchstone/run/spec/sparameters/*/pumice_boost_*.s2p build/touchstone/
	@ls build/touchstone/*.s2p

# datasheet runs and plots outside CI; the wake runs go on beside the others
DATASHEET := signoff sim runs/datasheet.toml

datasheet: touchstone
	@rm -rf build/datasheet; mkdir -p build/datasheet
	@$(DATASHEET) wake --corner $(RECORDED_CORNERS) --samples 0 -j 5 --out build/datasheet/wake \
		> build/datasheet/wake.log 2>&1 & wake=$$!; \
	status=0; \
	$(DATASHEET) sweep --corner $(RECORDED_CORNERS) --samples 0 -j 2 --out build/datasheet/sweep || status=1; \
	$(DATASHEET) sweep --corner $(RECORDED_CORNERS) --samples 0 --at lp=1 -j 2 --out build/datasheet/sweep_lp || status=1; \
	$(DATASHEET) twotone --corner tt --samples 0 --out build/datasheet/twotone || status=1; \
	$(DATASHEET) twotone_levels --corner tt --samples 0 --out build/datasheet/twotone_levels || status=1; \
	$(DATASHEET) compression --corner tt --samples 0 --out build/datasheet/compression || status=1; \
	for bench in twotone_levels_model compression_model; do \
		$(DATASHEET) $$bench --corner tt --out build/datasheet/$$bench || status=1; \
	done; \
	$(DATASHEET) supply --corner tt --samples 30 -j 2 --out build/datasheet/supply || status=1; \
	wait $$wake || status=1; \
	cat build/datasheet/wake.log; \
	exit $$status
	$(PYTHON) -m pumice.datasheet build/datasheet build/touchstone doc

# sign-off of every configuration
signoff: netlists layout venv model
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test budget signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
