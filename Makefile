# First integrator of a switched-capacitor delta-sigma modulator (IHP SG13G2).
#   make          build: the sequencer's gate netlist and its SPICE, the benches' stimulus
#   make sim      the whole integrator at the typical corner (bench top_tt), its figures printed
#   make check    the test command: build, the measurement code's tests, then `signoff run`
#                 whole on each configuration in signoff/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build patterns sim test signoff check clean
all: build
build: rtl patterns

include rtl/rtl.mk

# The stimulus files are committed with their generator; this rewrites them from it.
patterns:
	$(PYTHON) benches/patterns.py

sim: build
	signoff sim signoff/integrator.toml top_tt --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: build test signoff

clean:
	rm -rf build
