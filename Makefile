# Taiga-pump build
CELLS := cp_core cp_drv clkgen divider preamp salatch decap
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/taiga_pump.toml

.PHONY: all netlists ctrl deps test signoff clean

all: netlists ctrl

netlists: $(CELLS:%=build/xschem/%.spice)

ctrl: build/ctrl/taiga_ctrl.spice

# Make HOME's .xschem first, because xschem may exit 1 without a netlist where it is missing.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

build/ctrl/taiga_ctrl.spice: rtl/taiga_ctrl.sv rtl/synth.ys rtl/synth.tcl taiga/spice_netlist.py
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s rtl/synth.ys
	$(PYTHON) -m taiga.spice_netlist build/ctrl/taiga_ctrl.json $@

deps:
	bash .ci/deps

test: deps all
	$(PYTHON) -m pytest -v tests

signoff: deps all
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
