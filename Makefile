# ============================================================================
# Makefile  build, simulate and test the Radsil channel
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := radsil_ota radsil_cmfb radsil_capfb radsil_pseudores radsil_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/radsil.toml
CORNER   ?= tt
PYTHON   ?= python3

# xschem needs a writable settings folder, and memory undo to run in parallel
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
               --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist typical bench test check signoff clean \
        crossings cmrr_split overload_run offset_rwave slow_ramp
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt line"; exit 1; }

# ============================================================================
# Simulation
# ============================================================================

# one bench at one corner while designing: make bench BENCH=ac CORNER=tt
bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole channel at typical
typical: netlist
	for b in function ac noise supply; do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

signoff: netlist
	signoff run $(CONFIG)

# once-off runs of the block benches at the crossings of the ranges, outside CI
crossings: netlist
	scripts/crossings.sh

# ============================================================================
# Sweeps
# ============================================================================

# Each sweep keeps its signoff runs, its log and its summary in build/sweeps/NAME.
SWEEPS := build/sweeps

cmrr_split: netlist
	@rm -rf $(SWEEPS)/$@ && mkdir -p $(SWEEPS)/$@
	signoff sim sweeps/cmrr_split.toml cmrr --corner tt,tt_caps,tt_fets,tt_kit,tt_small \
	    --samples 30 -j 3 --out $(SWEEPS)/$@/signoff > $(SWEEPS)/$@/sim.log 2>&1; \
	    status=$$?; cat $(SWEEPS)/$@/sim.log; exit $$status
	$(PYTHON) scripts/cmrr_split.py $(SWEEPS)/$@/signoff/spec/values.csv > $(SWEEPS)/$@/summary.txt
	@cat $(SWEEPS)/$@/summary.txt

overload_run: netlist
	@rm -rf $(SWEEPS)/$@ && mkdir -p $(SWEEPS)/$@
	signoff sim sweeps/overload.toml overload --corner tt,slow_cold --at pulse=0,1 \
	    -j 3 --out $(SWEEPS)/$@/signoff > $(SWEEPS)/$@/sim.log 2>&1; \
	    status=$$?; cat $(SWEEPS)/$@/sim.log; exit $$status

offset_rwave: netlist
	@rm -rf $(SWEEPS)/$@ && mkdir -p $(SWEEPS)/$@
	signoff sim sweeps/offset_rwave.toml rwave --corner tt,slow_cold,fast_hot --at temp=70 \
	    -j 3 --out $(SWEEPS)/$@/signoff > $(SWEEPS)/$@/sim.log 2>&1; \
	    status=$$?; cat $(SWEEPS)/$@/sim.log; exit $$status

slow_ramp: netlist
	@rm -rf $(SWEEPS)/$@ && mkdir -p $(SWEEPS)/$@
	signoff sim sweeps/slow_ramp.toml slowramp --corner tt,slow_cold,sf_1v62_0c,fs_1v62_70c \
	    --at ramp=100u,0.1,1 -j 3 --out $(SWEEPS)/$@/signoff > $(SWEEPS)/$@/sim.log 2>&1; \
	    status=$$?; cat $(SWEEPS)/$@/sim.log; exit $$status

# ============================================================================
# Tests
# ============================================================================

test: netlist
	$(PYTHON) -m pytest -q tests

# project tests, then signoff run on every configuration
check: netlist
	scripts/check.sh

clean:
	rm -rf build
