# ============================================================================
# Makefile  build, simulate and test the Radsil channel
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := radsil_ota radsil_cmfb radsil_capfb radsil_pseudores radsil_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := radsil_ota radsil_cmfb radsil_pseudores
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
WELLS    := build/wells/radsil_pseudores.spice
PICTURES := $(DRAWN:%=doc/layout_%.png)
CONFIG   := signoff/radsil.toml
CORNER   ?= tt
PYTHON   ?= python3

# Magic in batch, from the build folder so that its output stays there
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# xschem needs a writable settings folder, and memory undo to run in parallel
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
               --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist layout pictures typical bench test check signoff clean \
        crossings cmrr_split overload_run offset_rwave slow_ramp datasheet plots \
        model_params model_compare model_record
.DELETE_ON_ERROR:
.PRECIOUS: build/wells/%_flat.ext

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS) $(WELLS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt line"; exit 1; }

# ============================================================================
# Layout
# ============================================================================

# Each script draws its cell and writes build/layout/CELL.gds and its .mag
# files; the Magic log stays beside them.
# Magic exits 0 after a script error, so its log is read for errors too.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null \
	    || { tail -n 30 $*.log; exit 1; }
	@! grep -n "^Error" build/layout/$*.log || { echo "magic stopped on an error in $<"; rm -f $@; exit 1; }
	@test -s $@ || { tail -n 30 build/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }

# The kit's n-well diode on every well of the drawn pseudo-resistor block,
# named through the channel benches' hierarchy (xdut.xloop.xpr), from a flat
# extraction of its layout; the wells bench adds it to the channel.
build/wells/%_flat.ext: build/layout/%.gds scripts/wells.tcl
	@mkdir -p build/wells
	cd build/wells && CELL=$* $(MAGIC) $(CURDIR)/scripts/wells.tcl > $*.log 2>&1 < /dev/null \
	    || { tail -n 30 $*.log; exit 1; }
	@test -s $@ || { tail -n 30 build/wells/$*.log; echo "magic wrote no extraction of $*"; exit 1; }

build/wells/%.spice: build/wells/%_flat.ext build/xschem/%.spice scripts/well_diodes.py
	$(PYTHON) scripts/well_diodes.py $< build/xschem/$*.spice $@ --prefix xdut.xloop.xpr. \
	    --model $(PDK_ROOT)/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice

# pictures of the drawn blocks for the documents, from the built GDS
pictures: $(PICTURES)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

# ============================================================================
# Simulation
# ============================================================================

# one bench at one corner while designing: make bench BENCH=ac CORNER=tt
bench: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole channel at typical
typical: netlist
	for b in function ac noise supply; do signoff sim $(CONFIG) $$b --corner tt || exit 1; done

signoff: netlist layout
	signoff run $(CONFIG)

# once-off runs of the block benches at the crossings of the ranges, outside CI
crossings: netlist
	scripts/crossings.sh

# ============================================================================
# Model parameters
# ============================================================================

# The parameter file of the model at tt, from one run of the model bench. The
# revision is read before the run, so a regenerated file names the tree it
# was made from.
MODEL_RUN := build/model_params

model_params: netlist layout
	@rm -rf $(MODEL_RUN) && mkdir -p $(MODEL_RUN)
	@revision=$$(git rev-parse --short HEAD)$$([ -z "$$(git status --porcelain)" ] || echo -dirty); \
	    signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)/signoff \
	        > $(MODEL_RUN)/sim.log 2>&1; \
	    status=$$?; cat $(MODEL_RUN)/sim.log; [ $$status -eq 0 ] || exit $$status; \
	    params=$(MODEL_RUN)/signoff/spec/model/tt/radsil.params; \
	    test -s $$params || { echo "the model bench wrote no $$params"; exit 1; }; \
	    mkdir -p model; \
	    { echo "# Generated by make model_params from the model bench at tt, revision $$revision"; \
	      cat $$params; } > model/radsil_tt.params
	@echo "wrote model/radsil_tt.params"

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
# Datasheet
# ============================================================================

# The results table and the curves read the last whole sign-off run of each
# configuration, and the model's record.
SIGNOFF_RUNS ?= build/signoff
PLOT_RUNS    ?= $(SIGNOFF_RUNS)/radsil
RECORD       ?= build/model/record/record.txt

datasheet:
	$(PYTHON) scripts/datasheet.py --runs $(SIGNOFF_RUNS) --out doc/datasheet_results.rst

plots:
	$(PYTHON) scripts/plots.py gain $(PLOT_RUNS) --out doc/curve_gain.png
	$(PYTHON) scripts/plots.py noise $(PLOT_RUNS) --out doc/curve_noise.png
	$(PYTHON) scripts/plots.py restore $(PLOT_RUNS) --out doc/curve_restore.png
	$(PYTHON) scripts/plots.py record $(RECORD) --out doc/curve_record.png

# ============================================================================
# Model
# ============================================================================

# The model's testbenches, built by Verilator, which runs them many times
# faster than Icarus and prints the same figures.
MODEL         := build/model
MODEL_CORNERS := tt slow_cold
VERILATOR     := verilator --binary --timing -O3 -j 1

$(MODEL)/bin/radsil_%_tb: model/radsil_%_tb.sv model/radsil.sv
	@mkdir -p $(MODEL)/bin $(MODEL)/verilator
	$(VERILATOR) --Mdir $(MODEL)/verilator/$* -o $(CURDIR)/$@ model/radsil.sv $< \
	    --top-module radsil_$*_tb > $(MODEL)/verilator/$*.log 2>&1 \
	    || { tail -n 20 $(MODEL)/verilator/$*.log; exit 1; }

# restore, start-up and overload testbenches on the parameters that the
# model bench extracts at each corner, and one table of their figures
model_compare: netlist $(MODEL)/bin/radsil_restore_tb $(MODEL)/bin/radsil_startup_tb \
               $(MODEL)/bin/radsil_overload_tb
	scripts/model_compare.sh $(MODEL_CORNERS)

# the ten-second record on the committed typical parameters
model_record: $(MODEL)/bin/radsil_record_tb
	@test -s model/radsil_tt.params || { echo "model_record: model/radsil_tt.params is missing"; exit 1; }
	@rm -rf $(MODEL)/record && mkdir -p $(MODEL)/record
	cd $(MODEL)/record && $(CURDIR)/$(MODEL)/bin/radsil_record_tb \
	    +radsil_params=$(CURDIR)/model/radsil_tt.params +verilator+quiet > figures.log 2>&1; \
	    status=$$?; cat figures.log; exit $$status

# ============================================================================
# Tests
# ============================================================================

test: netlist
	$(PYTHON) -m pytest -q tests

# project tests, then signoff run on every configuration
check: netlist layout
	scripts/check.sh

clean:
	rm -rf build
