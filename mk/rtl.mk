RTL_BUILD ?= build/rtl
BAND_TABLE ?= rtl/band_table.sv
# caiven_cosim.sv first: its timescale must reach every module after it.
RTL_SOURCES = rtl/caiven_cosim.sv $(filter-out rtl/caiven_cosim.sv rtl/band_table.sv,$(wildcard rtl/*.sv)) $(BAND_TABLE)

.PHONY: rtl-test rtl-cosim

rtl-test:
	tests/rtl/run_tests.sh $(RTL_BUILD) $(BAND_TABLE)

# Icarus image for d_cosim; presets are overridden with -P caiven_cosim.NAME=VALUE
rtl-cosim: $(RTL_BUILD)/caiven_cosim.vvp

$(RTL_BUILD)/caiven_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s caiven_cosim -o $@ $(RTL_SOURCES)
