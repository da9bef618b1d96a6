SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk

CELLS := jacur_opamp jacur_startup jacur_core_dn jacur_core_up jacur_sum jacur_trim jacur_icomp jacur_core
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists
all: netlists

# NETLISTS
netlists: $(NETLISTS)

# xschem can exit non-zero after writing a good netlist, so the file itself is checked.
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	@rm -f $@
	-@$(XSCHEM) -o build/spice $< >build/spice/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat build/spice/$*.log; echo "no netlist for $*"; exit 1; }

include mk/logic.mk
