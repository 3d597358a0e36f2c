XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := build/xschem/hazir_stage.spice build/xschem/hazir_bodysel.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists typical test pytest signoff steady clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch cells/*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

typical: netlists
	signoff sim signoff/hazir.toml conv --corner tt --at vin_pp=1.2 --at rload=10e3

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

# Holds the drive of the last `make signoff` at each corner for 400 us, outside CI.
steady: netlists
	python3 -m model.steady

clean:
	rm -rf build
