# Taiga-pump build
CELLS := cp_core cp_drv clkgen divider preamp salatch decap
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/taiga_pump.toml
LAYOUTS := cp_core cp_drv clkgen
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout ctrl cosim flow model deps test signoff crossings long-windows trim-windows model-parameters model-drift trim-yield ripple bench-cost clean

all: netlists layout ctrl cosim

netlists: $(CELLS:%=build/xschem/%.spice)

layout: $(LAYOUTS:%=build/layout/%.gds)

ctrl: build/ctrl/taiga_ctrl.spice

cosim: build/ctrl/taiga_ctrl_cosim.so

# Make HOME's .xschem first, because xschem may exit 1 without a netlist where it is missing.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

# Draw each cell from its Magic script, which writes CELL.gds into the folder it runs in
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null
	@test -s $@

build/ctrl/taiga_ctrl.spice: rtl/taiga_ctrl.sv rtl/synth.ys rtl/synth.tcl taiga/spice_netlist.py
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s rtl/synth.ys
	$(PYTHON) -m taiga.spice_netlist build/ctrl/taiga_ctrl.json $@

# Build the controller's RTL for d_cosim with ngspice's vlnggen script. The script names its library after
# the first source that ends in .v, so the wrapper goes in under that name and Verilator reads it as
# SystemVerilog. The script also exits 0 when Verilator fails, so the library is removed first and
# checked after.
COSIM_DIR := build/ctrl/cosim
build/ctrl/taiga_ctrl_cosim.so: rtl/taiga_ctrl_cosim.sv rtl/taiga_ctrl.sv
	rm -rf $(COSIM_DIR) $@
	mkdir -p $(COSIM_DIR)
	cp rtl/taiga_ctrl_cosim.sv $(COSIM_DIR)/taiga_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice -b vlnggen -- --top-module taiga_ctrl_cosim -Wall +systemverilogext+v \
		taiga_ctrl_cosim.v $(CURDIR)/rtl/taiga_ctrl.sv > vlnggen.log 2>&1
	@test -s $(COSIM_DIR)/taiga_ctrl_cosim.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	cp $(COSIM_DIR)/taiga_ctrl_cosim.so $@

# Place and route the controller with the OpenROAD flow into build/flow
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# Real-number model around the controller, in Verilator
MODEL_DIR ?= build/model
MODEL_SOURCES := rtl/taiga_ctrl.sv model/taiga_pump_model.sv model/taiga_model_tb.sv
VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -O3 -j 2 --top-module taiga_model_tb

model: $(MODEL_DIR)/Vtaiga_model_tb

$(MODEL_DIR)/Vtaiga_model_tb: $(MODEL_SOURCES)
	mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_FLAGS) -Mdir $(MODEL_DIR) $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
		|| { cat $(MODEL_DIR)/verilator.log; exit 1; }
	@grep -h "^- V e r i l a t i o n" $(MODEL_DIR)/verilator.log
	@test -x $@

deps:
	bash .ci/deps

test: deps all
	$(PYTHON) -m pytest -v tests

# Sign off the drawn core, then the whole macro
signoff: deps all
	@status=0; for config in signoff/taiga_core.toml $(CONFIG); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

build/outside_ci.toml: $(CONFIG) benches/outside_ci.toml
	mkdir -p build
	cat $^ > $@

# Run each block's shortest bench at the crossed corners, nominal devices, outside CI
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,tt_passives_bcs,tt_passives_wcs
crossings: deps all build/outside_ci.toml
	signoff sim build/outside_ci.toml openloop clkgen_timing divider_lag comparator --corner $(CROSSINGS) \
		--samples 0 -j 8 --out build/crossings

# Compare the first regulated interval with ten or more at no load and at 20 uA, tt, outside CI
long-windows: deps all build/outside_ci.toml
	signoff sim build/outside_ci.toml valley_long --corner tt --at iload=0,20u -j 2 --out build/long_windows

# Compare the 200 uA valley of a short trim_mc run with that of ten bursts, outside CI: at tt at the trim point
# (1.2 V, 27 C), at ss_cold and ff_hot at the low-supply extremes (1.08 V, -40 and 85 C)
trim-windows: deps all build/outside_ci.toml
	signoff sim build/outside_ci.toml trim_windows --corner tt --out build/trim_windows/tt
	signoff sim build/outside_ci.toml trim_windows --corner ss_cold,ff_hot --at vdd=1.08 -j 2 --out build/trim_windows/low_supply

# Fit the pump at each corner with model_check, outside CI, for the model's studies. The fit is made
# again whenever a cell, the bench or the fitting code changes.
MODEL_FIT_INPUTS := $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/xschem/%.spice) benches/model_points.inc \
	spice/core_wires.inc taiga/model_check.py taiga/equivalent.py taiga/closed_loop.py taiga/deck.py \
	taiga/branches.py taiga/nodes.py taiga/ngspice.py taiga/model_study.py $(CONFIG) signoff/taiga_pump.limits.toml
build/model/parameters.json: $(MODEL_FIT_INPUTS) | deps
	rm -rf build/model_parameters
	signoff sim $(CONFIG) model_check --corner tt,ss_cold,ff_hot -j 3 --out build/model_parameters
	mkdir -p build/model
	$(PYTHON) -m taiga.model_study parameters --runs build/model_parameters --out $@

model-parameters: build/model/parameters.json

# Offset drift and divider ratio change of each mismatch sample from tt to the other corners, outside CI.
# signoff sim runs the samples at the one corner that --corner names, so each corner has a run of its own.
# It exits 1 when a row misses, which the study does not judge; the drift step then reads every figure
# of every sample and stops on any that is missing.
DRIFT_CORNERS := tt ss_cold ff_hot
JOBS ?= 8
build/model/drift.json: $(CELLS:%=build/xschem/%.spice) benches/comparator.sp benches/divider_lag.sp \
		taiga/deck.py taiga/ngspice.py taiga/model_study.py $(CONFIG) signoff/taiga_pump.limits.toml | deps
	rm -rf build/model_drift
	for corner in $(DRIFT_CORNERS); do \
		signoff sim $(CONFIG) comparator divider_lag --corner $$corner --samples 10 -j $(JOBS) \
			--out build/model_drift/$$corner || echo "signoff sim at $$corner exited $$?: a row missed or a run failed"; \
	done
	mkdir -p build/model
	$(PYTHON) -m taiga.model_study drift --runs build/model_drift --out $@

model-drift: build/model/drift.json

# Trim-yield study and ripple records on the model, outside CI
PARTS ?= 10000
SIGMA_SCALE ?= 1
trim-yield: model build/model/parameters.json build/model/drift.json
	$(PYTHON) -m taiga.model_study trim-yield --parts $(PARTS) --sigma-scale $(SIGMA_SCALE) \
		--model $(MODEL_DIR)/Vtaiga_model_tb --pump build/model/parameters.json --drift build/model/drift.json \
		--out build/trim_yield

# The ripple records are set beside reg200's runs in REG200_RUNS (the last `make signoff` by default;
# empty for none)
REG200_RUNS ?= build/signoff/taiga_pump
ripple: model build/model/parameters.json
	$(PYTHON) -m taiga.model_study ripple --us 1000 --model $(MODEL_DIR)/Vtaiga_model_tb \
		--pump build/model/parameters.json --out build/ripple $(if $(REG200_RUNS),--transistors $(REG200_RUNS))

# CPU time of each bench at one corner, outside CI. Each bench runs alone in a signoff sim of its own
# under /usr/bin/time (user and system seconds of the run and everything that it waited for), with
# COST_SAMPLES mismatch samples where the bench has samples; build/cost/cost.txt lists them.
COST_CORNER ?= tt
COST_SAMPLES ?= 3
COST_BENCHES ?= reg200 startup noload vmax reset trim_range pretrim openloop clkgen_timing divider_lag \
	comparator trim_tt trim_mc model_check ctrl_reset ctrl_flow ctrl_tb
bench-cost: all | deps
	rm -rf build/cost
	mkdir -p build/cost
	printf '%s\n' $(COST_BENCHES) | xargs -P $(JOBS) -I BENCH sh -c '/usr/bin/time -f "BENCH %U %S %e" \
		-o build/cost/BENCH.time signoff sim $(CONFIG) BENCH --corner $(COST_CORNER) --samples $(COST_SAMPLES) \
		-j 1 --out build/cost/BENCH > build/cost/BENCH.log 2>&1' || { echo "a bench run failed: build/cost"; exit 1; }
	@{ echo "# bench user_s system_s wall_s, at $(COST_CORNER) with $(COST_SAMPLES) samples"; \
		for bench in $(COST_BENCHES); do tail -n 1 build/cost/$$bench.time; done; } | tee build/cost/cost.txt

clean:
	rm -rf build
