PYTHON ?= python3
CORNER ?= tt
COARSE ?= 0

.PHONY: all run test signoff check ramp-corners ramp-fast-fine cal accuracy accuracy-converter hold ta-block stage-table front crossed clean

all: cosim

include mk/rtl.mk

# Three intervals converted at one corner, each in a run of its own, printing their codes
run: cosim
	TDC_RAMP_STEPS=3 TDC_RAMP_PARTS=3 TDC_RAMP_ENDS=0 \
	  signoff sim signoff/tdc.toml ramp --corner $(CORNER) --at coarse=$(COARSE) --samples 0
	@grep -h "^code_\|^end_" build/signoff/tdc.sim.ramp/spec/ramp/$(CORNER)_coarse_$(COARSE).0/command.log

# Unit tests of the measurement scripts and the logic
test: cosim
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, so the stage's short runs overlap the converter's.
signoff: cosim
	signoff run signoff/tdc_stage.toml > build/signoff_tdc_stage.log 2>&1 & stage=$$!; \
	signoff run signoff/tdc.toml; converter=$$?; \
	wait $$stage; staged=$$?; cat build/signoff_tdc_stage.log; \
	test $$converter -eq 0 && test $$staged -eq 0

# What CI runs: the tests, sign-off on every configuration, then the open items
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# RECORDS TOO LONG FOR CI
ramp-corners: cosim
	for corner in slow fast; do for coarse in 0 1; do \
	  TDC_RAMP_ALL=1 signoff sim signoff/tdc.toml ramp --corner $$corner --at coarse=$$coarse --samples 0; \
	done; done

# The 16-step ramp at the fast corner in the fine range, at the code its trim search finds (2);
# it prints the codes and ramp_steps_down, the count of falling steps, and fails while a row it
# judges is missed. About 19 minutes wall on three cores, too long for CI, where the whole
# converter runs at the typical corner only.
ramp-fast-fine: cosim
	TDC_RAMP_ALL=1 signoff sim signoff/tdc.toml ramp --corner fast --at coarse=0 --at msps=100 --samples 0 --out build/ramp_fast_fine; \
	  status=$$?; grep -h "^trim_code\|^ramp_\|^code_\|^end_" build/ramp_fast_fine/spec/ramp/fast_coarse_0.0_msps_100.0/command.log && exit $$status

cal: cosim
	for corner in slow fast; do for coarse in 0 1; do \
	  signoff sim records/cal.toml cal --corner $$corner --at coarse=$$coarse --samples 0; \
	done; done

# The block benches against the same benches at trap, reltol 1e-5 and a 1 ps step cap, written
# to doc/accuracy.md. Each pair of runs goes side by side.
accuracy: cosim
	for bench in ta trim stage; do \
	  signoff sim records/blocks.toml $$bench --corner $(CORNER) --at coarse=$(COARSE) --samples 0 & chosen=$$!; \
	  signoff sim records/reference.toml $$bench --corner $(CORNER) --at coarse=$(COARSE) --samples 0 || exit 1; \
	  wait $$chosen || exit 1; \
	done
	$(PYTHON) tools/accuracy_table.py

# Interval error of the converter's options on six cycles against the same reference
accuracy-converter: cosim
	signoff sim records/accuracy.toml accuracy --corner $(CORNER) --at coarse=$(COARSE) --samples 0
	$(PYTHON) tools/accuracy_table.py

# Residue of a held and restarted line against its stop position, both ranges
hold: cosim
	for coarse in 0 1; do \
	  signoff sim records/hold.toml hold --corner $(CORNER) --at coarse=$$coarse --samples 0; \
	done

# The stage transfer at one corner in both ranges, its points written to doc/stage_transfer.md
stage-table: cosim
	for coarse in 0 1; do \
	  signoff sim signoff/tdc.toml stage --corner $(CORNER) --at coarse=$$coarse --samples 0 --out build/signoff/stage_$$coarse || exit 1; \
	done
	$(PYTHON) tools/stage_table.py build/signoff/stage_0 build/signoff/stage_1

# The front end's STOP delay against stage 1's effective head, both ranges
front:
	for coarse in 0 1; do \
	  signoff sim records/front.toml front --corner $(CORNER) --at coarse=$$coarse --samples 0 || exit 1; \
	done

# The time amplifier alone on driven RESEN and FIRED
ta-block:
	signoff sim records/ta_block.toml ta_block --corner $(CORNER) --at coarse=$(COARSE) --samples 0

# Each block's shortest bench at the crossings of records/crossed.toml, both ranges, JOBS runs
# side by side (one ngspice thread a run, one folder a run), tabulated in doc/crossed_corners.md
CROSSED_CORNERS ?= slow_cold_high fast_hot_low slow_hot fast_cold slow_passives_fast fast_passives_slow sf fs
CROSSED_BENCHES ?= cal trim ta hold line ta_block front
CROSSED_RANGES ?= 0 1
JOBS ?= 8
crossed: cosim
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do for coarse in $(CROSSED_RANGES); do \
	  rm -rf build/crossed/$${bench}_$${corner}_$$coarse*; echo $$bench $$corner $$coarse; \
	done; done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim records/crossed.toml $$0 --corner $$1 --at coarse=$$2 --samples 0 --out build/crossed/$$0_$$1_$$2 \
	   > build/crossed/$$0_$$1_$$2.log 2>&1; echo $$? > build/crossed/$$0_$$1_$$2.exit'
	$(PYTHON) tools/crossed_table.py build/crossed > doc/crossed_corners.md

clean:
	rm -rf build
