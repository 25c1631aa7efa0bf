XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pangap_ptat pangap_iptat pangap_vbe1 pangap_dvbe
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/pangap.toml
BENCH ?= op
CORNER ?= tt_27c_3v3

.PHONY: all netlists sim test signoff characterise clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

characterise: netlists
	tclsh tools/characterise.tcl

clean:
	rm -rf build
