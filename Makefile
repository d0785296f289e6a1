# kuscal build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/rtl.mk

.PHONY: all build test model-test smoke signoff typical clean

all: build

# Co-simulation images, one per plain deck
# Each plain deck's image carries its command file by parameter, because
# ngspice lowers the case of sim_args.
COSIM_DECKS := dc step
COSIM_IMAGES := $(COSIM_DECKS:%=build/cosim/kuscal_%.vvp)

build/cosim/kuscal_%.vvp: $(RTL_SOURCES) benches/cosim/kuscal_cosim.v tests/cases/%.seq
	@mkdir -p $(@D)
	iverilog -g2012 -s kuscal_cosim -Pkuscal_cosim.SEQUENCE='"$(abspath tests/cases/$*.seq)"' \
		-Pkuscal_cosim.LOG='"sequence.log"' -o $@ $(RTL_SOURCES) benches/cosim/kuscal_cosim.v

build: cosim $(COSIM_IMAGES)

# Measurement and model tests
model-test:
	$(PYTHON) -m pytest -q model/tests

smoke: build
	benches/cosim/smoke.sh

# Main job at the typical corner
typical: build
	signoff sim signoff/kuscal.toml dnl --corner tt

# Every configuration, whole
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: build model-test smoke signoff

clean:
	rm -rf build
