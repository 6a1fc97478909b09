# ==============================================================================
# Makefile : builds every view of the Simgard macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test function signoff crossings side-by-side clean

all: netlists build/sequencer/sequencer.spice

netlists: $(NETLISTS)

# xschem needs its user folder, and an in-memory undo store when several start at once
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o . $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# sequencer: Yosys on sg13g2_stdcell, kit pin order and supplies restored after write_spice
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
build/sequencer/sequencer.spice: rtl/sequencer.sv syn/sequencer.tcl syn/kit_cells.py
	@mkdir -p $(@D)
	python3 syn/kit_cells.py stubs --spice $(KIT)/spice/sg13g2_stdcell.spice \
	    --liberty $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --out $(@D)/kit_cells.v
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -c syn/sequencer.tcl -l $(@D)/yosys.log >/dev/null
	python3 syn/kit_cells.py supplies --spice $(KIT)/spice/sg13g2_stdcell.spice \
	    --raw $(@D)/sequencer_raw.spice --rtl rtl/sequencer.sv --out $@

# pytest is the one package the tests import; a fresh machine lacks it
test: all
	python3 -m pytest --version >/dev/null 2>&1 || \
	    python3 -m pip install --quiet --disable-pip-version-check pytest
	python3 -m pytest -q tests

function: all
	signoff sim signoff/simgard.toml function --corner tt

signoff: all
	signoff run signoff/simgard.toml

# the crossings take about two CPU hours, so CI leaves them out
CROSSING_BENCHES := cellstrike cellread offset decoder column sequencer retention read write
crossings: all
	@mkdir -p build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --out build/crossings > build/crossings.log 2>&1; \
	    status=$$?; cat build/crossings.log; exit $$status

# whole-macro runs side by side: how much this machine does with N at once (a few minutes)
side-by-side: all
	python3 scripts/side_by_side.py deck build/side_by_side/part.sp
	python3 scripts/side_by_side.py run build/side_by_side/part.sp --counts 1,2,4,5,6,7,8,10

clean:
	rm -rf build
