# kuscal build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/rtl.mk

.PHONY: all build test model-test smoke signoff typical crossings clean

all: build

# Co-simulation images, one per plain deck
# Each plain deck's image carries its command file by parameter, because
# ngspice lowers the case of sim_args.
COSIM_DECKS := dc step hold
COSIM_IMAGES := $(COSIM_DECKS:%=build/cosim/kuscal_%.vvp)

build/cosim/kuscal_%.vvp: $(RTL_SOURCES) benches/cosim/kuscal_cosim.v tests/cases/%.seq
	@mkdir -p $(@D)
	iverilog -g2012 -s kuscal_cosim -Pkuscal_cosim.SEQUENCE='"$(abspath tests/cases/$*.seq)"' \
		-Pkuscal_cosim.LOG='"sequence.log"' -o $@ $(RTL_SOURCES) benches/cosim/kuscal_cosim.v

build: cosim $(COSIM_IMAGES) build/layout/kuscal_array.gds build/layout/kuscal_array.spice

# Core layout and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/kuscal_array.gds: layout/kuscal_array.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

# Extracted core for the benches, fingers joined
build/layout/kuscal_array.spice: build/layout/kuscal_array.gds layout/extract.tcl layout/reduce_extracted.py spice/kuscal_array.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 || \
		{ tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/reduce_extracted.py kuscal_array build/layout/kuscal_array.raw.spice spice/kuscal_array.spice $@

doc/kuscal_array_layout.png: build/layout/kuscal_array.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< $@

# Measurement and model tests
model-test:
	$(PYTHON) -m pytest -q model/tests benches/tests

smoke: build
	benches/cosim/smoke.sh

# Main job at the typical corner
typical: build
	signoff sim signoff/kuscal.toml dnl --corner tt

# Every configuration, whole
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: build model-test smoke signoff

# Corner crossings, once outside CI
crossings: build
	signoff sim benches/crossings.toml dc step cmp_decision cmp_noise cmp_offset -j 2 --out build/crossings

# Datasheet plots from a sign-off run folder
# LABEL names the run on every plot, for example LABEL="CI run of commit 1234abc, schematic".
RUN ?= build/signoff/kuscal

.PHONY: plots
plots:
	$(PYTHON) doc/plots.py $(RUN) "$(LABEL)"

clean:
	rm -rf build
