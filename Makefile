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

CELLS    := dp_carry dp_tap dp_end
LAYOUT   := layout/slice.tcl layout/netlist.tcl layout/build.tcl tech/rules.tcl

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=lef/%.lef) lef/dp12t.lef lef/dp_vias.lef
BLOCK    := build/testblock/testblock
TILER    := macro/tiler.tcl macro/floorplan.tcl tech/rules.tcl

export PDK_ROOT PDK PYTHON_EXE FLOW_HOME

# Targets
.PHONY: all block cuts check-cuts time-block test unit signoff clean

all: $(GDS) $(LEF) doc/rules_table.rst block reports/cuts.csv

build/gds/%.gds lef/%.lef cells/%.spice cells/%.v &: cells/%.tcl $(LAYOUT)
	@mkdir -p build/gds build/mag build/log lef
	CELL=$* $(MAGIC) layout/build.tcl </dev/null >build/log/$*.log 2>&1 \
	    || { tail -n 40 build/log/$*.log; exit 1; }
	@grep -q "^built $*$$" build/log/$*.log || { tail -n 40 build/log/$*.log; exit 1; }

lef/dp12t.lef: tech/site.tcl
	tclsh tech/site.tcl > $@

lef/dp_vias.lef: tech/vias.tcl tech/rules.tcl
	tclsh tech/vias.tcl > $@

doc/rules_table.rst: tech/rules.tcl
	tclsh tech/rules.tcl > $@

# Routed test block, on a fixed thread count so that every machine routes
# it alike
block: $(BLOCK).odb $(BLOCK).gds

$(BLOCK).odb $(BLOCK).def &: macro/testblock.fp macro/testblock.v $(LEF) $(TILER)
	@mkdir -p build/testblock
	FLOORPLAN=macro/testblock.fp OUT=build/testblock TECH_LEF=$(TECH_LEF) \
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

# Tests
test: unit check-cuts time-block signoff

unit:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/datapath.toml

clean:
	rm -rf build
