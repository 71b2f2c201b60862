# ------------------------------------------------------------------------------
# Makefile  Magelin build, simulation and sign-off
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/magelin.toml

.PHONY: all build sim test pytest signoff clean

all: build

include make/sequencer.mk
include make/layout.mk
include make/records.mk
include make/sd.mk
include make/datasheet.mk

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: sequencer benches/prbs7.inc benches/density.inc

benches/prbs7.inc: scripts/prbs7_pwl.py
	$(PYTHON) scripts/prbs7_pwl.py $@

benches/density.inc: scripts/density_pwl.py scripts/prbs7_pwl.py
	$(PYTHON) scripts/density_pwl.py $@

# ------------------------------------------------------------------------------
# Eye at the typical corner, 14 uA
# ------------------------------------------------------------------------------
SIM_RUN := build/signoff/magelin.sim.eye

sim: build pex
	signoff sim $(CONFIG) eye --corner tt --at ipp=14u --samples 0
	$(PYTHON) scripts/eye_plot.py $(SIM_RUN)/spec/eye/tt_ipp_14u/eye.dat build/eye_tt_14u.png

# ------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------
test: build pex pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them failed
signoff: build pex
	status=0; \
	for config in $(DRAWN:%=signoff/%.toml) $(CONFIG); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
