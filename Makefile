PYTHON ?= python3
CORNER ?= tt
COARSE ?= 0

.PHONY: all run test signoff check clean

all: cosim

include mk/rtl.mk

# The converter at one corner, printing its codes
run: cosim
	signoff sim signoff/tdc.toml ramp --corner $(CORNER) --at coarse=$(COARSE) --samples 0

# Unit tests of the measurement scripts and the logic
test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/tdc.toml
	signoff run signoff/tdc_stage.toml

# What CI runs: the tests, sign-off on every configuration, then the open items
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
