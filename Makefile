# ---------------------------------------------------------------------------
# Makefile: builds the datapath slice views and runs the tests
# ---------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
FLOW_HOME  ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PLATFORM   := $(FLOW_HOME)/platforms/sky130hd
TECH_LEF   := $(PLATFORM)/lef/sky130_fd_sc_hd.tlef

CELLS    := dp_carry dp_sum dp_mf dp_dualrail dp_clkdrv dp_tap dp_end
LAYOUT   := layout/slice.tcl layout/template.tcl layout/strips.tcl layout/wiring.tcl layout/pins.tcl layout/netlist.tcl layout/build.tcl tech/rules.tcl

CORNERS  := tt ss ff
CHAR     := char/char.tcl char/setup.tcl char/decks.tcl char/jobs.tcl \
            char/tables.tcl char/liberty.tcl char/cells.tcl

# Views are built under build/; the committed copies in lef/, cells/ and
# lib/ are what the tiler and sign-off read, and sign-off's rebuilt check
# holds them equal. 'make views' copies the built ones over them.
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=lef/%.lef) lef/dp12t.lef lef/dp_vias.lef
BUILT    := $(CELLS:%=build/lef/%.lef) build/lef/dp12t.lef build/lef/dp_vias.lef \
            $(CELLS:%=build/schematic/%.spice) $(CELLS:%=build/verilog/%.v)
LIBERTY  := $(CORNERS:%=build/lib/datapath_%.lib)
BLOCK    := build/testblock/testblock
TILER    := macro/tiler.tcl macro/floorplan.tcl tech/rules.tcl

export PDK_ROOT PDK PYTHON_EXE FLOW_HOME

# Targets
.PHONY: all drawn liberty views schematics sizing summary compare benches study block cuts check-cuts time-block \
        chain chain-tt test unit signoff clean

all: drawn liberty

drawn: $(GDS) $(BUILT) doc/rules_table.rst block reports/cuts.csv

build/gds/%.gds build/lef/%.lef build/schematic/%.spice build/model/%.tcl &: cells/%.tcl $(LAYOUT)
	@mkdir -p build/gds build/mag build/log
	CELL=$* $(MAGIC) layout/build.tcl </dev/null >build/log/$*.log 2>&1 \
	    || { tail -n 40 build/log/$*.log; exit 1; }
	@grep -q "^built $*$$" build/log/$*.log || { tail -n 40 build/log/$*.log; exit 1; }

build/lef/dp12t.lef: tech/site.tcl
	@mkdir -p build/lef
	tclsh tech/site.tcl > $@

build/lef/dp_vias.lef: tech/vias.tcl tech/rules.tcl
	@mkdir -p build/lef
	tclsh tech/vias.tcl > $@

# The model's delays come from the committed tt Liberty, so that the model
# is the same on every machine
build/verilog/%.v: build/model/%.tcl lib/datapath_tt.lib char/verilog.tcl char/liberty.tcl layout/netlist.tcl
	@mkdir -p build/verilog
	tclsh char/verilog.tcl $* build/model/$*.tcl lib/datapath_tt.lib $@

# Liberty of every corner from the extracted slices, one run for all
liberty: $(LIBERTY)

# Areas come from the LEF just built, so that a new slice needs no
# committed LEF before its first Liberty
$(LIBERTY) &: $(GDS) $(CELLS:%=build/lef/%.lef) $(CELLS:%=cells/%.spice) $(CHAR) signoff/datapath.toml \
    signoff/datapath.limits.toml
	@mkdir -p build/log
	tclsh char/char.tcl -lef build/lef >build/log/char.log 2>&1 || { tail -n 40 build/log/char.log; exit 1; }
	@grep "^characterised" build/log/char.log

# Domino bench decks of sign-off
benches:
	tclsh benches/decks.tcl benches

# Keeper sweeps of the extracted dp_carry, and the worst branch of dp_mf
study: build/gds/dp_carry.gds build/gds/dp_mf.gds
	tclsh benches/keeper_study.tcl

# Output inverter and evaluation sizing of dp_carry: every point drawn,
# checked, extracted and simulated at three corners
sizing: build/gds/dp_tap.gds build/extracted/dp_sum.spice
	tclsh benches/sizing_study.tcl

build/extracted/dp_sum.spice: $(LIBERTY)

# Datasheet tables of the committed Liberty
summary:
	tclsh char/summary.tcl

# Committed copies of the built views, in the order that each step reads
# them: the Liberty step extracts every slice against its committed
# schematic, and the models' delays come from the committed Liberty. A
# change of size in cells/NAME.tcl is carried into every view by this one
# command.
views: schematics
	$(MAKE) liberty
	@mkdir -p lib
	cp $(LIBERTY) lib/
	$(MAKE) $(CELLS:%=build/verilog/%.v)
	cp $(CELLS:%=build/verilog/%.v) cells/

schematics: $(filter-out build/verilog/%,$(BUILT))
	cp $(filter build/lef/%,$(BUILT)) lef/
	cp $(filter build/schematic/%,$(BUILT)) cells/

doc/rules_table.rst: tech/rules.tcl
	tclsh tech/rules.tcl > $@

# Routed test block, on a fixed thread count so that every machine routes
# it alike
block: $(BLOCK).odb $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def &: macro/testblock.fp macro/testblock.v $(LEF) $(TILER) \
    $(CELLS:%=build/model/%.tcl)
	@mkdir -p build/testblock
	FLOORPLAN=macro/testblock.fp OUT=build/testblock TECH_LEF=$(TECH_LEF) MODELS=build/model \
	    TRACKS=$(PLATFORM)/make_tracks.tcl \
	    openroad -exit -no_splash -threads 2 macro/tiler.tcl \
	    </dev/null >build/testblock/tiler.log 2>&1 \
	    || { tail -n 40 build/testblock/tiler.log; exit 1; }
	@grep -q "^tiled testblock$$" build/testblock/tiler.log \
	    || { tail -n 40 build/testblock/tiler.log; exit 1; }

$(BLOCK).gds: $(BLOCK).def $(GDS) macro/stream.py
	$(PYTHON_EXE) macro/stream.py --lyt $(PLATFORM)/sky130hd.lyt --def $(BLOCK).def \
	    --lef $(TECH_LEF) $(LEF:%=--lef %) $(GDS:%=--gds %) --out $@

# Single cuts of the slices and the block. The report is written as it
# stands; check-cuts fails on any single cut with room for a second.
CUT_DESIGNS := $(foreach cell,$(CELLS),$(cell)=build/gds/$(cell).gds) testblock=$(BLOCK).gds

reports/cuts.csv: $(GDS) $(BLOCK).gds tech/cuts.py tech/rules.tcl
	@mkdir -p reports
	$(PYTHON_EXE) tech/cuts.py --out $@ $(CUT_DESIGNS)

cuts: reports/cuts.csv

check-cuts: $(GDS) $(BLOCK).gds
	@mkdir -p build/reports
	$(PYTHON_EXE) tech/cuts.py --check --out build/reports/cuts.csv $(CUT_DESIGNS)

# One transient of the extracted block at tt, timed
time-block: $(BLOCK).gds
	tclsh benches/time_testblock.tcl

# Eight-bit ripple-carry chains of the extracted dp_carry and of the kit's
# fa_1 and maj3_1. The kit cells are extracted from the kit's own layout.
CHAIN_CORNERS ?= tt ss
KIT_CHAIN     := build/extracted/sky130_fd_sc_hd__fa_1.spice build/extracted/sky130_fd_sc_hd__maj3_1.spice

$(KIT_CHAIN) &: signoff/datapath.toml
	signoff extract signoff/datapath.toml sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__maj3_1

chain: $(LIBERTY) $(KIT_CHAIN)
	tclsh benches/chain.tcl $(CHAIN_CORNERS)

chain-tt:
	$(MAKE) chain CHAIN_CORNERS=tt

# Figures of the tt Liberty that sign-off does not simulate again, against
# a hand calculation or a second simulation
compare: $(LIBERTY)
	tclsh char/compare.tcl

# Tests. tests/test_compare.tcl runs the comparisons and prints their
# table, so make test does not run them a second time.
test: unit check-cuts time-block chain-tt signoff

unit:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/datapath.toml

clean:
	rm -rf build
