# Logic lint and known-answer tests

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD ?= build/rtl

.PHONY: rtl-lint rtl-test

rtl-lint:
	@echo "rtl-lint: verilator -Wall on heist_logic"
	verilator --lint-only -Wall --top-module heist_logic $(RTL_SOURCES)
	@echo "rtl-lint: yosys read_slang and synth"
	yosys -q -p 'read_slang $(RTL_SOURCES); synth -top heist_logic'
	@echo "rtl-lint: iverilog elaborates the cosim wrapper"
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/heist_cosim.vvp -s heist_cosim \
	  -DPRESET_BAND=12 -DPRESET_FINE=64 -DPRESET_GAIN=-1204706 -DPRESET_DITHER_GAIN=15729 \
	  -DPRESET_PHASE=524288 -DFCW=196608 -DACQ_CYCLES=20 -DTRACE_FILE=\"/dev/null\" \
	  $(RTL_SOURCES) benches/cosim/heist_cosim.sv

rtl-test:
	python3 tests/rtl/run_tests.py --build $(RTL_BUILD)
