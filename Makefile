XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists clean
all: netlists benches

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

CORE_BENCHES := benches/macro.sp benches/standby.sp benches/power.sp

benches: $(CORE_BENCHES)

# generated decks, committed beside their generator
$(CORE_BENCHES) &: benches/gen_core_benches.py
	python3 benches/gen_core_benches.py
