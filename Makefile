PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias error_amp feedforward_amp summing_amp trim_bank pass_stage
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists $(CELLS) test unit signoff whole plots clean

all: netlists

netlists: $(NETLISTS)

$(CELLS): %: build/%.spice

# xschem exits 1 with no netlist when HOME has no .xschem, so that folder is made first
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $<
	@test -s $@

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and the first failure fails the target
signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

whole: netlists
	signoff sim signoff/padripple.toml whole --corner tt

# needs matplotlib, which CI does not install
plots: netlists
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
