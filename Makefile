# ==============================================================================
# Makefile : builds every view of the Simgard macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and an in-memory undo store when several start at once
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o . $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/simgard.toml

clean:
	rm -rf build
