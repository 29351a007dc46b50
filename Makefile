CELLS      := bias mirror steering integrator comparator
TOP        := interpolator
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VLNGGEN    ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

# xschem needs a writable ~/.xschem, and CI runs with an empty HOME
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS) $(TOP)))
COSIM    := build/cosim/controller_cosim.so
LAYOUTS  := $(patsubst layout/%.py,build/layout/%.gds,$(filter-out layout/draw.py,$(wildcard layout/*.py)))
# The kit's PCell library writes its preprocessed modules into TMPDIR under fixed names, so
# KLayout runs side by side (a fault's build beside another) get a folder each.
KLAYOUT   = mkdir -p $(CURDIR)/build/tmp/$(notdir $@) && HOME=$(XSCHEM_HOME) TMPDIR=$(CURDIR)/build/tmp/$(notdir $@) \
            KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

.PHONY: all netlists cosim layout extracted layout-png test signoff check demo clean crossings mismatch plots

all: netlists cosim layout extracted

netlists: $(NETLISTS)

# Every cell is netlisted as a .subckt of its own; the .end card is dropped so that decks can include it.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p $(dir $@) $(XSCHEM_HOME)/.xschem
	cd cells && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist \
	    --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch
	sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

cosim: $(COSIM)

# vlnggen names the library after the first .v file
$(COSIM): rtl/controller_cosim.v rtl/controller.sv
	@mkdir -p $(dir $@)
	cd $(dir $@) && ngspice -b -q $(VLNGGEN) $(CURDIR)/rtl/controller_cosim.v $(CURDIR)/rtl/controller.sv
	@test -f $@

# The channel's benches simulate each drawn cell extracted, with its parallel fingers joined
MERGED  := $(patsubst build/layout/%.gds,build/merged/%.spice,$(LAYOUTS))

layout: $(LAYOUTS)

extracted: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml scripts/merge_fingers.py
	@mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice build/netlist/$*.spice $@

build/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(dir $@) $(XSCHEM_HOME)
	$(KLAYOUT) -r $<
	@test -f $@

# Pictures of the drawn cells for the documents: the integrator, the mirror beside it at one scale,
# and the steering cell
layout-png: doc/integrator_layout.png doc/mirror_layout.png doc/steering_layout.png

doc/integrator_layout.png: scripts/layout_png.py build/layout/integrator.gds
	$(KLAYOUT) -rd gds=build/layout/integrator.gds -rd png=$@ -r scripts/layout_png.py

doc/mirror_layout.png: scripts/layout_png.py build/layout/mirror.gds build/layout/integrator.gds
	$(KLAYOUT) -rd gds=build/layout/mirror.gds,build/layout/integrator.gds -rd png=$@ -r scripts/layout_png.py

doc/steering_layout.png: scripts/layout_png.py build/layout/steering.gds
	$(KLAYOUT) -rd gds=build/layout/steering.gds -rd png=$@ -r scripts/layout_png.py

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest

test: all $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The channel's configuration takes most of the machine; the others run beside it on two cores
# and print their reports once it is done.
MAIN_CONFIG   := signoff/interpolator.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: all
	@status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
	    (signoff run -j 2 $$config > build/$$(basename $$config .toml).signoff.log 2>&1) & pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

check: test signoff

# A typical conversion of four hits, with its codes
demo: all
	signoff sim signoff/interpolator.toml conversion --corner typ --out build/demo
	@grep -E '^(tint_[0-9]_ns|code_[a-z]+|error_[a-z]+_ps|bin_ps|power_mw) ' build/demo/spec/conversion/typ/run.log

clean:
	rm -rf build

# Crossings of the specification's ranges and the mismatch record, outside CI (doc/crossings.rst)
crossings: all
	python3 scripts/crossings.py crossings

mismatch: all
	python3 scripts/crossings.py mismatch

# Plots of the datasheet, outside CI: the model bench at typ, then the transistor waveforms on its
# models and cells (doc/*.png)
PLOTS := build/plots/model/spec/model/typ

plots: all $(PYTHON)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/interpolator.toml model --corner typ --out build/plots/model
	$(PYTHON) scripts/plot_model.py $(PLOTS)/hits.csv
	$(PYTHON) scripts/plot_transistors.py conversion --cells $(PLOTS)
	$(PYTHON) scripts/plot_transistors.py wake --cells $(PLOTS)

# Agreement of the model with the transistors at three corners, outside CI (doc/agreement.rst). A
# corner whose run fails still reaches the record, which names it and fails.
.PHONY: agreement
agreement: all
	rm -rf build/agreement
	-for corner in typ slow_cold fast_hot; do \
	    signoff sim signoff/interpolator.toml agreement --corner $$corner --out build/agreement/$$corner; \
	done
	python3 scripts/model_bench.py record build/agreement
