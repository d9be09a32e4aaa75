# LOOP MODEL
MODEL_BUILD := build/model
MODEL_CORE := $(MODEL_BUILD)/core
MODEL_RTL = $(filter-out rtl/caiven_cosim.sv,$(wildcard rtl/*.sv))
MODEL_SOURCES := $(filter-out model/main.cpp model/logic_bench.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp)
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
MODEL_FLAGS = -O2 -std=c++17 -Wall -Wextra -Imodel -I$(MODEL_BUILD) -isystem $(MODEL_CORE) \
	-isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LIBRARIES = $(MODEL_CORE)/Vcaiven_core__ALL.a $(MODEL_CORE)/libverilated.a -pthread

# The loop bench builds its own core with the rotation that its deck runs.
MODEL_EDGE_ROTATE ?= 12

.PHONY: model model-test

all: model

model: build/bin/caiven_model build/bin/caiven_logic_bench

$(MODEL_CORE)/Vcaiven_core__ALL.a: $(MODEL_RTL)
	@mkdir -p $(MODEL_CORE)
	verilator --cc -O2 -Wno-fatal --top-module caiven_core -GEDGE_ROTATE=$(MODEL_EDGE_ROTATE) \
		-Mdir $(MODEL_CORE) --build -j 1 -CFLAGS "-O2 -std=c++17" $(MODEL_RTL) > $(MODEL_BUILD)/verilator.log 2>&1 \
		|| { tail -n 20 $(MODEL_BUILD)/verilator.log; exit 1; }

# The nominal band plan of the logic bench follows the generated band table: its cap words and the
# typical middle frequencies of its comments.
$(MODEL_BUILD)/band_plan.inc: rtl/band_table.sv tools/band_table.py
	@mkdir -p $(@D)
	python3 -c "import sys; sys.path.insert(0, 'tools'); import band_table as t; \
	words = t.read_table('rtl/band_table.sv'); hz = t.read_frequencies('rtl/band_table.sv'); \
	print(',\n'.join('{%d, %.6g}' % (w, f) for w, f in zip(words, hz)))" > $@

$(MODEL_BUILD)/parameters.o: $(MODEL_BUILD)/band_plan.inc

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_CORE)/Vcaiven_core__ALL.a
	@mkdir -p $(@D)
	g++ $(MODEL_FLAGS) -c -o $@ $<

MODEL_OBJECTS = $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_SOURCES))

build/bin/caiven_model: $(MODEL_BUILD)/main.o $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	g++ -o $@ $^ $(MODEL_LIBRARIES)

# A bench that needs a core of another rotation builds this one in its own MODEL_BUILD.
$(MODEL_BUILD)/caiven_model: $(MODEL_BUILD)/main.o $(MODEL_OBJECTS)
	g++ -o $@ $^ $(MODEL_LIBRARIES)

build/bin/caiven_logic_bench: $(MODEL_BUILD)/logic_bench.o $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	g++ -o $@ $^ $(MODEL_LIBRARIES)

build/bin/model_test: tests/model/test_model.cpp $(MODEL_OBJECTS) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	g++ $(MODEL_FLAGS) -o $@ tests/model/test_model.cpp $(MODEL_OBJECTS) $(MODEL_LIBRARIES)

# Both suites run even when the first fails, and the last line sums them.
model-test: build/bin/model_test
	@mkdir -p build/test
	@status=0; \
	build/bin/model_test > build/test/model.out 2>&1 || status=1; \
	cat build/test/model.out; \
	python3 tests/model/test_bench_model.py > build/test/bench_model.out 2>&1 || status=1; \
	cat build/test/bench_model.out; \
	python3 tests/model/test_isf.py > build/test/isf.out 2>&1 || status=1; \
	cat build/test/isf.out; \
	awk '/^[0-9]+ passed, [0-9]+ failed$$/ { p += $$1; f += $$3; n++ } \
	     END { if (n < 3) f += 3 - n; print p " passed, " f " failed" }' build/test/model.out build/test/bench_model.out \
	    build/test/isf.out; \
	exit $$status
