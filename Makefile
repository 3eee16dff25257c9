CELLS := $(basename $(notdir $(wildcard xschem/okestag_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := ac noise tone supply stab bias fcs model

.PHONY: all setup netlist tt test plots clean crossings schematic

all: netlist

netlist: $(NETLISTS) build/core/okestag_core.spice build/macro/okestag.spice

# the drawn core's schematic: every subcircuit below it, without the estimated wire and well loads
build/core/okestag_core.spice: build/xschem/okestag_fcs.spice build/xschem/okestag_clamp.spice spice/okestag_vdta.spice spice/okestag_core.spice
	@mkdir -p build/core
	cat $^ | sed -e '/^[cC]w/d' -e '/^\.end$$/d' > $@

# the whole macro's schematic, for the drawn top
build/macro/okestag.spice: build/core/okestag_core.spice build/xschem/okestag_bias.spice build/xschem/okestag_buffer.spice spice/okestag.spice
	@mkdir -p build/macro
	cat $^ | sed -e '/^\.end$$/d' > $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem
	@rm -f $@
	cd xschem && xschem --rcfile xschemrc -q -x -n -s -o $(CURDIR)/build/xschem -N $*.spice $*.sch </dev/null >/dev/null 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

setup:
	python3 -m pip install -q --disable-pip-version-check numpy pytest
	command -v tclsh >/dev/null || apt-get install -y -qq tcl

test: setup
	python3 -m pytest -q tests

# A missed row is printed and the loop goes on; only a bench that gives no figure fails.
tt: setup netlist layout model
	@failed=""; \
	for bench in $(BENCHES); do \
		signoff sim signoff/okestag.toml $$bench --corner tt | tee build/tt_$$bench.log; \
		if grep -q 'not measured' build/tt_$$bench.log || ! grep -q '^row ' build/tt_$$bench.log; then failed="$$failed $$bench"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "benches that did not run:$$failed"; exit 1; fi

plots: setup layout
	python3 -m pip install -q --disable-pip-version-check matplotlib
	test -f build/schematic/ac/spec/ac/tt/ac.raw || $(MAKE) schematic
	python3 scripts/plot_datasheet.py
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/okestag_core.gds doc/plots/core.png 1000
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/okestag_bias.gds doc/plots/bias.png 700
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/okestag_buffer.gds doc/plots/buffer.png 600
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/okestag.gds doc/plots/macro.png 1000

# the benches once more on the schematics of every block, for the datasheet
SCHEMATIC_BENCHES := ac noise tone supply stab bias
.PHONY: schematic
schematic: setup netlist layout
	@mkdir -p build/schematic
	for bench in $(SCHEMATIC_BENCHES); do \
		signoff sim signoff/okestag.toml $$bench --schematic --out build/schematic/$$bench > build/schematic/$$bench.log 2>&1 \
			|| echo "$$bench: signoff sim exited with $$?"; \
	done
	python3 scripts/results_table.py --schematic $(SCHEMATIC_BENCHES:%=build/schematic/%/spec)

# each block's shortest bench once at the crossings of supply, temperature and MIM corner
CROSSINGS := ss_hot ff_cold_low ss_cold_mim_low ff_hot_mim_high
crossings: setup netlist layout
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in ac tone stab bias; do \
		signoff sim scripts/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1; \
		grep "^$$bench $$corner" build/crossings/$$bench.$$corner.log || echo "$$bench $$corner: no figures"; \
	done; done

# drawn blocks, each written by Magic from its own Tcl script
LAYOUTS := $(basename $(notdir $(wildcard layout/okestag*.tcl)))
.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/okestag_core.gds: scripts/fcs_table.tcl scripts/core_table.tcl
build/layout/okestag.gds: build/layout/okestag_core.gds build/layout/okestag_bias.gds build/layout/okestag_buffer.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { grep -i error build/layout/$*.log; exit 1; }

# behavioural model, compiled by OpenVAF
.PHONY: model thd-sweep trim-sweep
model: build/model/okestag.osdi

build/model/okestag.osdi: model/okestag.va
	@mkdir -p build/model
	openvaf $< -o $@

# sweeps on the model, outside CI; each writes doc/sweeps/*.csv and doc/plots/*.png
thd-sweep: setup netlist layout model
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 benches/model_sweep.py thd

trim-sweep: setup netlist layout model
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 benches/model_sweep.py trim
