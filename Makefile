PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.DELETE_ON_ERROR:
.PHONY: all netlists clean
all: netlists benches layout bist-netlist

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

CORE_BENCHES := benches/macro.sp benches/standby.sp benches/power.sp benches/march.sp benches/column_nbl.sp benches/model_core.sp

benches: $(CORE_BENCHES)

# generated decks, committed beside their generator
$(CORE_BENCHES) &: benches/gen_core_benches.py
	python3 benches/gen_core_benches.py

# LAYOUT
# Magic draws the column and the replica column from their Tcl scripts in build/layout. A Tcl error leaves no GDS,
# so the recipe checks for one. make layout-CELL draws one leaf cell alone, such as
# layout-sense_amp or layout-bitcell_array.
LEAVES := bitcell precharge write_driver sense_amp
LAYOUT_SOURCES := layout/floorplan.tcl $(LEAVES:%=layout/%.tcl)

.PHONY: layout
layout: build/layout/column.gds build/layout/replica_column.gds

build/layout/column.gds: layout/column.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/column.tcl </dev/null >column.log 2>&1
	@test -s $@ || { tail -20 build/layout/column.log; echo "magic wrote no $@"; exit 1; }

build/layout/replica_column.gds: layout/replica_column.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/replica_column.tcl </dev/null >replica_column.log 2>&1
	@test -s $@ || { tail -20 build/layout/replica_column.log; echo "magic wrote no $@"; exit 1; }

layout-%: layout/column.tcl $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	rm -f build/layout/$*.gds
	cd build/layout && CELL=$* $(MAGIC) ../../layout/column.tcl </dev/null >$*.log 2>&1
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; echo "magic wrote no build/layout/$*.gds"; exit 1; }

# PLOTS
# The column's picture, rendered from the built GDS.
doc/column.png: build/layout/column.gds layout/render.py
	$(PYTHON_EXE) layout/render.py

# The datasheet's plots, each from its own runs in build/plots. access.png reads the timed
# model's runs in build/model, which make model-timing leaves, and fails without them.
.PHONY: plots
plots: all
	python3 sweeps/plots.py

# SWEEPS
# Records run outside CI. Each writes a generated page in doc/, failures included.
.PHONY: write-vmin crossings replica-k
write-vmin: all
	python3 sweeps/write_vmin.py

replica-k: all
	python3 sweeps/replica_k.py

crossings: all
	-signoff run sweeps/crossings.toml --only spec
	python3 sweeps/crossings_doc.py

# CONTROLLER
# The stock flow places and routes darsa_bist in build/flow. Its final netlist becomes a
# subcircuit on the kit's cells, which ngspice must solve at an operating point in reset.
.PHONY: bist-netlist
bist-netlist: build/flow/darsa_bist.spice

build/flow/darsa_bist.spice: rtl/darsa_bist.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/report.tcl flow/to_spice.py flow/check_spice.sh
	bash flow/run.sh
	python3 flow/to_spice.py build/flow/results/sky130hd/darsa_bist/base/6_final.v -o $@
	bash flow/check_spice.sh $@

# TIMED MODEL
# The model bench runs at each corner in build/model, two at a time, and each corner's
# parameter file is copied to rtl/timing, where it is committed. The run's row
# model_timing_stale misses whenever the committed file is the one being renewed, so
# signoff's exit status is not the test here: the run empties its folder first, and a
# run that wrote no parameter file stops the copy.
MODEL_CORNERS := tt ss_cold ff_hot fs_cold sf_hot
.PHONY: model-timing $(MODEL_CORNERS:%=model-timing-%)
model-timing: all
	$(MAKE) -j 2 $(MODEL_CORNERS:%=model-timing-%)

$(MODEL_CORNERS:%=model-timing-%): model-timing-%:
	-signoff sim signoff/darsa.toml model --corner $* --out build/model/$*
	@mkdir -p rtl/timing
	cp build/model/$*/spec/model/$*/$*.svh rtl/timing/$*.svh
