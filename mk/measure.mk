# MEASUREMENT TOOL
MEASURE_FLAGS := -O2 -std=c++17 -Wall -Wextra
MEASURE_SOURCES := $(wildcard tools/measure/*.cpp)
MEASURE_LIBRARY := $(filter-out tools/measure/main.cpp,$(MEASURE_SOURCES))
MEASURE_HEADERS := $(wildcard tools/measure/*.hpp)

.PHONY: measure measure-test

measure: build/bin/caiven_measure

build/bin/caiven_measure: $(MEASURE_SOURCES) $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	g++ $(MEASURE_FLAGS) -o $@ $(MEASURE_SOURCES)

build/bin/measure_test: tests/measure/test_measure.cpp $(MEASURE_LIBRARY) $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	g++ $(MEASURE_FLAGS) -Itools/measure -o $@ tests/measure/test_measure.cpp $(MEASURE_LIBRARY)

# Every suite runs even when one fails, and the last line sums them.
measure-test: build/bin/caiven_measure build/bin/measure_test
	@mkdir -p build/test
	@status=0; \
	build/bin/measure_test tests/cases/measure build/bin/caiven_measure > build/test/measure.out 2>&1 || status=1; \
	cat build/test/measure.out; \
	python3 tests/measure/test_spicerun.py > build/test/spicerun.out 2>&1 || status=1; \
	cat build/test/spicerun.out; \
	python3 tests/measure/test_loop_figures.py > build/test/loop_figures.out 2>&1 || status=1; \
	cat build/test/loop_figures.out; \
	python3 tests/wire/test_wire_table.py > build/test/wire_table.out 2>&1 || status=1; \
	cat build/test/wire_table.out; \
	python3 tests/measure/test_flow_reports.py > build/test/flow_reports.out 2>&1 || status=1; \
	cat build/test/flow_reports.out; \
	python3 tests/crossings/test_crossing_table.py > build/test/crossing_table.out 2>&1 || status=1; \
	cat build/test/crossing_table.out; \
	python3 tests/datasheet/test_datasheet.py > build/test/datasheet.out 2>&1 || status=1; \
	cat build/test/datasheet.out; \
	awk '/^[0-9]+ passed, [0-9]+ failed$$/ { p += $$1; f += $$3; n++ } \
	     END { if (n < 7) f += 7 - n; print p " passed, " f " failed" }' build/test/measure.out build/test/spicerun.out \
	    build/test/loop_figures.out build/test/wire_table.out build/test/flow_reports.out build/test/crossing_table.out \
	    build/test/datasheet.out; \
	exit $$status
