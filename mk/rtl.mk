RTL_SOURCES   := rtl/tdc_cosim.v rtl/tdc_digital.sv rtl/tdc_cal.sv rtl/tdc_correct.sv
RTL_COSIM_DIR := build/cosim
RTL_RUN       ?= build/rtl

.PHONY: cosim rtl-lint rtl-synth logic-cosim rtl-test

# vlnggen names the library after the first .v source and works in the
# current directory, so it runs on copies inside build/.
cosim: $(RTL_COSIM_DIR)/tdc_cosim.so

$(RTL_COSIM_DIR)/tdc_cosim.so: $(RTL_SOURCES) mk/rtl.mk
	rm -rf $(RTL_COSIM_DIR)
	mkdir -p $(RTL_COSIM_DIR)/src
	cp $(RTL_SOURCES) $(RTL_COSIM_DIR)/src/
	cd $(RTL_COSIM_DIR) && ngspice vlnggen -- --top-module tdc_cosim $(addprefix src/,$(notdir $(RTL_SOURCES))) > vlnggen.log 2>&1
	@test -f $@ || { cat $(RTL_COSIM_DIR)/vlnggen.log; echo "vlnggen did not write $@"; exit 1; }

rtl-lint:
	verilator --lint-only -Wall --top-module tdc_cosim $(RTL_SOURCES)

rtl-synth:
	mkdir -p $(RTL_RUN)
	yosys -p "read_slang $(filter %.sv,$(RTL_SOURCES)); synth -top tdc_digital; check -assert" > $(RTL_RUN)/synth.log

# The deck loads the library from build/cosim, so ngspice runs in the project root.
logic-cosim: cosim
	mkdir -p $(RTL_RUN)
	ngspice -b benches/logic_cosim.sp -o $(RTL_RUN)/logic_cosim.log
	@grep -o -E "tdc_cal: .*|^check .*|^Total analysis time.*" $(RTL_RUN)/logic_cosim.log
	@grep -q "^check failures 0" $(RTL_RUN)/logic_cosim.log

rtl-test:
	python3 -m pytest -q tests/test_rtl_digital.py tests/test_rtl_ringdiv.py
