PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.DELETE_ON_ERROR:
.PHONY: all netlists clean
all: netlists benches layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; exit 1; }

clean:
	rm -rf build

.PHONY: test benches
test: netlists
	python3 -m pytest -q tests

CORE_BENCHES := benches/macro.sp benches/standby.sp benches/power.sp benches/column_nbl.sp

benches: $(CORE_BENCHES)

# generated decks, committed beside their generator
$(CORE_BENCHES) &: benches/gen_core_benches.py
	python3 benches/gen_core_benches.py

# LAYOUT
# Magic draws the column from its Tcl scripts in build/layout. A Tcl error leaves no GDS,
# so the recipe checks for one. make layout-CELL draws one leaf cell alone, such as
# layout-sense_amp or layout-bitcell_array.
LEAVES := bitcell precharge write_driver sense_amp
LAYOUT_SOURCES := layout/floorplan.tcl $(LEAVES:%=layout/%.tcl)

.PHONY: layout
layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/column.tcl </dev/null >column.log 2>&1
	@test -s $@ || { tail -20 build/layout/column.log; echo "magic wrote no $@"; exit 1; }

layout-%: layout/column.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	rm -f build/layout/$*.gds
	cd build/layout && CELL=$* $(MAGIC) ../../layout/column.tcl </dev/null >$*.log 2>&1
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; echo "magic wrote no build/layout/$*.gds"; exit 1; }

# PLOTS
# The column's picture, rendered from the built GDS.
doc/column.png: build/layout/column.gds layout/render.py
	$(PYTHON_EXE) layout/render.py

# SWEEPS
# Records run outside CI. Each writes a generated page in doc/, failures included.
.PHONY: write-vmin crossings
write-vmin: all
	python3 sweeps/write_vmin.py

crossings: all
	-signoff run sweeps/crossings.toml --only spec
	python3 sweeps/crossings_doc.py
