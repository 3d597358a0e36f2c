XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
NETLISTS := build/xschem/hazir_stage.spice build/xschem/hazir_stage3.spice build/xschem/hazir_bodysel.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSINGS := ss_hot ff_cold ss_capwcs ff_capbcs sf_cold sf_hot fs_cold fs_hot

.PHONY: all netlists layout extracted layout-png typical test pytest signoff steady crossings crossings-monitor rules plots sweeps source-resistance clean

all: netlists extracted

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder. Stage 3 drops its
# copy of the selector cell, which hazir_stage.spice already carries.
build/xschem/%.spice: cells/%.sch cells/*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }
	@if [ $* = hazir_stage3 ]; then \
	  awk '/^\.subckt hazir_bodysel/ { skip = 1 } !skip { print } /^\.ends/ { skip = 0 }' $@ > $@.tmp && mv $@.tmp $@; \
	fi

# LAYOUT
# Magic returns 0 even when a script stops half way, so each GDS is removed
# first and must exist afterwards. Magic writes rhigh without its EXTBlock and
# nSD layers, which layout/resistor_layers.py adds. The MIM of every block is
# summed against the kit's chip-level 174,800 um2 (MIM.gR).
LAYOUTS := hazir_cascade hazir_limiter hazir_pgood
PORTS_hazir_cascade := rfp rfn v1 v2 vout gnd
PORTS_hazir_limiter := vout gnd
PORTS_hazir_pgood := vout pg gnd

layout:
	@mkdir -p build/layout
	@$(foreach cell,$(LAYOUTS),rm -f build/layout/$(cell).gds && \
	  { magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(cell).tcl < /dev/null > build/layout/$(cell).log 2>&1; \
	    test -s build/layout/$(cell).gds || { tail -20 build/layout/$(cell).log; echo "no GDS from layout/$(cell).tcl"; exit 1; }; } &&) true
	$(KLAYOUT_PYTHON) layout/resistor_layers.py build/layout/hazir_limiter.gds build/layout/hazir_pgood.gds
	@cat $(LAYOUTS:%=build/layout/%.log) | awk '/^MIM total/ { print; sum += $$5 } \
	  END { printf "MIM of the core: %.0f um2 (MIM.gR: 174800 um2 a chip)\n", sum; if (sum > 174800) exit 1 }'

# Magic's own extraction of each GDS, with the fingers of each device merged
# into one instance as in the schematic, the capacitors sorted by their nets,
# each resistor body's capacitance to the substrate dropped (the kit's model
# carries it) and its coupling to other nets moved onto its terminals. Finger
# by finger the extracted cascade has 400 MOS and casc outran signoff's 30
# minutes at tt.
extracted: layout
	$(foreach cell,$(LAYOUTS),rm -f build/layout/$(cell).merged.spice && (cd build/layout && CELL=$(cell) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/extract.tcl < /dev/null > $(cell).extract.log 2>&1) && \
	  python3 layout/merge_fingers.py build/layout/$(cell).magic.spice build/layout/$(cell).merged.spice \
	    $(cell) "$(PORTS_$(cell))" &&) true

layout-png: layout
	$(foreach cell,$(LAYOUTS),$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/$(cell).gds doc/$(cell)_layout.png &&) true

typical: netlists
	signoff sim signoff/hazir.toml conv --corner tt --at vin_pp=1.2 --at rload=10e3

pytest:
	python3 -m pytest -q tests

signoff: netlists extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest rules signoff

# Holds the drive of the last `make signoff` at each corner for 400 us, outside CI.
steady: netlists
	python3 -m model.steady

rules: layout
	$(foreach cell,$(LAYOUTS),python3 layout/rules.py build/layout/$(cell).gds $(cell) &&) true

# Runs outside CI. Every crossing is run even after a failed one, and the target fails at the end.
crossings-monitor: netlists
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in pgth pgstart; do \
	  signoff sim -j 1 --out build/signoff/crossings-$$bench-$$corner crossings/hazir.toml $$bench \
	    --corner $$corner > build/crossings/$$bench-$$corner.txt 2>&1 || status=1; \
	  cat build/crossings/$$bench-$$corner.txt; \
	done; done; exit $$status

# The whole circuit at the crossings in crossings/runs, three runs at a time, outside CI.
# Every case is run even after a failed one, and the target fails at the end.
crossings: netlists extracted
	@mkdir -p build/crossings
	@rm -f build/crossings/failed
	@grep -v '^#' crossings/runs | xargs -P 3 -L 1 sh -c \
	  'out=$$(echo "$$0 $$*" | tr -c "a-zA-Z0-9._\n" "_"); \
	   signoff sim -j 1 --out build/signoff/crossings-$$out crossings/hazir.toml "$$0" --corner "$$@" \
	     > build/crossings/$$out.txt 2>&1 || echo "$$0 $$*" >> build/crossings/failed'; \
	  status=$$?; cat build/crossings/*.txt; \
	  if [ -s build/crossings/failed ]; then sed 's/^/failed: /' build/crossings/failed; exit 1; fi; \
	  exit $$status

# DATASHEET CURVES
# signoff sim exits 1 when a row misses (limiter_leak_1v2 in the 1.2 Vpp run), so its status is
# ignored here. doc/plots.py fails on a run that is missing or stopped early, and on a missing sweep.
plots: netlists extracted
	-signoff sim -j 1 --out build/plots/conv12 signoff/hazir.toml conv --corner tt --at vin_pp=1.2 --at rload=10e3
	-signoff sim -j 1 --out build/plots/conv20 signoff/hazir.toml conv --corner tt --at vin_pp=2.0 --at rload=10e3
	signoff sim -j 1 --out build/plots/limiv doc/plots.toml limiv --corner tt,slow_cold,fast_hot
	signoff sim -j 1 --out build/plots/pghyst doc/plots.toml pghyst --corner tt
	python3 doc/plots.py

# RECTIFIER OUTPUT RESISTANCE
# The extracted cascade's output resistance near the limiter's knee at seven coil drives, which
# benches/limloop.sp takes as its rectifier source. Outside CI.
source-resistance: netlists extracted
	signoff sim -j 2 --out build/source doc/plots.toml rectout --corner tt,slow_cold,fast_hot \
	  --at drive_fixed=0.8e-3,0.95e-3,1.3e-3,1.75e-3,2.6e-3,4e-3,6e-3

# MODEL SWEEPS
# The model bench at each corner, conv at six points off the CI grid, then the model's grid, the input it holds from and
# its comparison with those points (build/sweeps/sweeps.md, copied to doc/model-sweeps.md). Outside CI.
sweeps: netlists extracted
	python3 -m model.sweeps build/sweeps $$(git rev-parse --short HEAD)
	cp build/sweeps/sweeps.md doc/model-sweeps.md

clean:
	rm -rf build
