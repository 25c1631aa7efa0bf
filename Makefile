XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/pangap_dvbe.gds
DRAWN := pangap_ptat pangap_iptat pangap_vbe1 pangap_dvbe
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CELLS := pangap_ptat pangap_iptat pangap_vbe1 pangap_dvbe
NETLISTS := $(CELLS:%=build/netlist/%.spice)
REDUCED := $(DRAWN:%=build/reduced/%.spice)
CONFIG := signoff/pangap.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := records/pangap_crossings.toml
BENCH ?= op
CORNER ?= tt_27c_3v3
JOBS ?= 4
VENV := build/venv
MATPLOTLIB := 3.11.2
PLOT_RUN ?= build/signoff/pangap
PLOT_ARGS ?=

.PHONY: all setup netlists layout extracted rules plot-layout plots sim test signoff characterise resistors crossings mismatch-trim mismatch-startup records clean

all: netlists layout extracted

# debian packages the project uses; the eda tools and the kit come with the machine
setup:
	@command -v tclsh >/dev/null && echo 'package require tcltest' | tclsh >/dev/null 2>&1 \
	  && command -v patch >/dev/null && command -v rsync >/dev/null \
	  || { apt-get update -qq && apt-get install -y -qq tcl tcllib patch rsync >/dev/null; }
	@for tool in ngspice xschem openvaf signoff; do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "no ihp-sg13g2 kit under PDK_ROOT"; exit 1; }

netlists: setup $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# the marks that each script adds after gds write: EXTBlock over every poly resistor, nSD over rhigh
MARKS_pangap_ptat := 111/0 7/0
MARKS_pangap_iptat := 111/0
MARKS_pangap_vbe1 := 111/0 7/0
MARKS_pangap_dvbe := 111/0 7/0

# magic stops a script at its first tcl error, often after gds write, and still exits 0,
# so its log is read for errors and the written gds for the marks added after gds write
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/marks.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl >build/layout/$*.log 2>&1 \
	  || { echo "magic failed, see build/layout/$*.log"; rm -f $@; exit 1; }
	@if grep -Ei '(^|[^[:alnum:]_])error' build/layout/$*.log; then \
	  echo "magic reported an error, see build/layout/$*.log"; rm -f $@; exit 1; fi
	@test -s $@ || { echo "magic wrote no layout, see build/layout/$*.log"; exit 1; }
	@$(PYTHON_EXE) layout/marks.py $@ $(MARKS_$*) || { echo "$@ lacks the marks added after gds write"; rm -f $@; exit 1; }

extracted: $(REDUCED)

.PRECIOUS: build/extracted/%.spice

# magic's netlist of each drawn cell, matched to its schematic, from the cell's own configuration
build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	@mkdir -p build/extracted
	@rm -f $@
	signoff extract signoff/$*.toml $* >build/extracted/$*.log 2>&1 \
	  || { cat build/extracted/$*.log; echo "signoff extract failed for $*"; rm -f $@ build/reduced/$*.spice; exit 1; }
	@grep -q '^\* $*, extracted by Magic$$' $@ || { echo "$@ is not magic's netlist"; rm -f $@ build/reduced/$*.spice; exit 1; }

# the netlist that the whole-circuit benches simulate: dummies dropped, units and segments merged
build/reduced/%.spice: build/extracted/%.spice build/netlist/%.spice tcl/reduce.tcl tools/reduce.tcl
	tclsh tools/reduce.tcl build/extracted/$*.spice build/netlist/$*.spice $@

# the project's measurement of LU.b and the space beside wide lines; signoff's drc judges the kit's rules
rules: $(LAYOUT)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(LAYOUT)

plot-layout: $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds layout/plot.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< $@

# datasheet curves from the output of a sign-off run (or of signoff sim, with PLOT_RUN and PLOT_ARGS)
plots: plot-layout $(VENV)/matplotlib-$(MATPLOTLIB)
	$(VENV)/bin/python tools/plots.py $(PLOT_RUN) --out doc/plots $(PLOT_ARGS)

# the stamp names the pinned version, so a missing, broken or older venv is built again
$(VENV)/matplotlib-$(MATPLOTLIB):
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib==$(MATPLOTLIB)
	touch $@

sim: netlists layout extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	tclsh tests/all.tcl

# every configuration in signoff/, each with its own log; the last line of each is its verdict
signoff: netlists layout extracted
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config >build/signoff-$$name.log 2>&1 || status=1; \
	  cat build/signoff-$$name.log; \
	done; exit $$status

characterise: netlists
	tclsh tools/characterise.tcl

resistors: netlists
	tclsh tools/resistors.tcl

# corner crossings, outside ci; the log and the row table stay in build/ whatever the verdict
crossings: netlists layout extracted
	signoff run $(CROSSINGS) -j $(JOBS) -v --out build/crossings >build/crossings.log 2>&1; \
	  status=$$?; cp build/crossings/spec/table.md build/crossings.md 2>/dev/null; \
	  tail -n 1 build/crossings.log; exit $$status

# long mismatch runs with every cell extracted, recorded in the design notes
mismatch-trim: netlists layout extracted
	signoff sim $(CONFIG) trim --corner tt_27c_3v3 --samples 200 -j $(JOBS) --out build/mismatch/trim

mismatch-startup: netlists layout extracted
	signoff sim records/pangap_startup_mismatch.toml startup --corner ss_m40c_3v0 --samples 30 -j $(JOBS) \
	  --out build/mismatch/startup

# long records with the model, written to doc/records.md
records: netlists layout extracted
	tclsh tools/records.tcl

clean:
	rm -rf build
