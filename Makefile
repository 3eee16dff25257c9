CELLS := $(basename $(notdir $(wildcard xschem/okestag_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := ac noise tone supply stab bias fcs

.PHONY: all setup netlist tt test plots clean

all: netlist

netlist: $(NETLISTS)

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

tt: setup netlist
	for bench in $(BENCHES); do signoff sim signoff/okestag.toml $$bench --corner tt || exit 1; done

plots: setup
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 scripts/plot_datasheet.py
