# Logic lint, known-answer tests and the model loop

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
MODEL_SOURCES := $(sort $(wildcard model/*.sv))
RTL_BUILD ?= build/rtl
MODEL_BUILD ?= build/model
VERILATOR_MODEL_FLAGS := --binary --timing -j 1 --timescale 1ps/1fs \
  -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-REALCVT -Wno-ZERODLY

.PHONY: rtl-lint rtl-test model-loop

rtl-lint:
	@echo "rtl-lint: verilator -Wall on heist_top"
	verilator --lint-only -Wall --top-module heist_top $(RTL_SOURCES)
	@echo "rtl-lint: yosys read_slang and synth"
	yosys -q -p 'read_slang $(RTL_SOURCES); synth -top heist_top'
	@echo "rtl-lint: iverilog elaborates the cosim wrapper"
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/heist_cosim.vvp -s heist_cosim \
	  -DPRESET_BAND=12 -DPRESET_FINE=64 -DPRESET_GAIN=-1204706 -DPRESET_DITHER_GAIN=15729 \
	  -DPRESET_PHASE=524288 -DFCW=196608 -DACQ_CYCLES=20 -DTRACE_FILE=\"/dev/null\" \
	  $(RTL_SOURCES) benches/cosim/heist_cosim.sv

rtl-test:
	python3 tests/rtl/run_tests.py --build $(RTL_BUILD)

# Build the logic around the block models
model-loop: $(MODEL_BUILD)/obj/model_loop

$(MODEL_BUILD)/obj/model_loop: $(RTL_SOURCES) $(MODEL_SOURCES)
	@echo "model-loop: verilator build of model_loop"
	mkdir -p $(MODEL_BUILD)/obj
	verilator $(VERILATOR_MODEL_FLAGS) --top-module model_loop --Mdir $(MODEL_BUILD)/obj -o model_loop \
	  $(RTL_SOURCES) $(MODEL_SOURCES)
