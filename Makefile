PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias error_amp feedforward_amp summing_amp trim_bank pass_stage
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists $(CELLS) test unit signoff whole plots clean layout layout-plot

all: netlists

netlists: $(NETLISTS)

$(CELLS): %: build/%.spice

# xschem exits 1 with no netlist when HOME has no .xschem, so that folder is made first
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $<
	@test -s $@

# the drawn core's schematic: the three leaves with their .subckt lines restored, then ffrc_core
CORE_LEAVES := build/feedforward_amp.spice build/summing_amp.spice build/trim_bank.spice

build/ffrc_core.spice: $(CORE_LEAVES) spice/ffrc_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(CORE_LEAVES) > $@.tmp
	cat spice/ffrc_core.spice >> $@.tmp
	mv $@.tmp $@

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# the script draws into a fresh cell, so cells left from an earlier run are removed first
layout:
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ffrc_core.tcl < /dev/null
	@test -s build/layout/ffrc_core.mag

layout-plot: layout
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout/ffrc_core.gds doc/plots/ffrc_core.png

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and the first failure fails the target
signoff: netlists build/ffrc_core.spice layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

whole: netlists
	signoff sim signoff/padripple.toml whole --corner tt

# needs matplotlib, which CI does not install
plots: netlists build/ffrc_core.spice layout
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build

# Each block's shortest benches once at the corner crossings, outside CI. A miss is listed in
# doc/crossings.rst and then fails the target. signoff takes every core unless given -j, and
# --only spec leaves out the project-wide lock check, which `make test` runs.
CROSSINGS_RUN := signoff run -j 2 --only spec sweeps/crossings.toml

.PHONY: crossings
crossings: netlists build/ffrc_core.spice layout
	$(PYTHON) sweeps/crossings.py cells sweeps/crossings.toml signoff/padripple.toml
	@status=0; $(CROSSINGS_RUN) || status=$$?; \
	$(PYTHON) sweeps/crossings.py table build/signoff/padripple-block-crossings --config sweeps/crossings.toml \
		--command "$(CROSSINGS_RUN)" --out doc/crossings.rst || exit 1; \
	exit $$status
