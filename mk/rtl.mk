RTL_BUILD ?= build/rtl
BAND_TABLE ?= rtl/band_table.sv
RTL_SOURCES = rtl/caiven_cosim.sv rtl/caiven_core.sv rtl/tdc_decode.sv \
	rtl/phase_detector.sv rtl/loop_filter.sv rtl/sigma_delta.sv rtl/frequency_counter.sv \
	rtl/lock_detect.sv rtl/level_regs.sv rtl/sequencer.sv $(BAND_TABLE)

.PHONY: rtl-test rtl-cosim

rtl-test:
	tests/rtl/run_tests.sh $(RTL_BUILD) $(BAND_TABLE)

# Icarus image for d_cosim; presets are overridden with -P caiven_cosim.NAME=VALUE
rtl-cosim: $(RTL_BUILD)/caiven_cosim.vvp

$(RTL_BUILD)/caiven_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s caiven_cosim -o $@ $(RTL_SOURCES)
