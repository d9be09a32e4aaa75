-include mk/*.mk

.PHONY: all test unit-test signoff loop loop-behavioural plots tdc

all: measure rtl

# The unit suites all run side by side, each in its own build folder, and their outputs are shown in
# turn. The last count line of each is summed, and signoff always runs last, so its verdict is the final line.
unit-test: measure rtl
	@mkdir -p build/test
	@status=0; \
	$(MAKE) --no-print-directory measure-test > build/test/unit_measure.out 2>&1 & measure=$$!; \
	$(MAKE) --no-print-directory rtl-test > build/test/unit_rtl.out 2>&1 & rtl=$$!; \
	$(MAKE) --no-print-directory model-test > build/test/unit_model.out 2>&1 & model=$$!; \
	wait $$measure || status=1; \
	wait $$rtl || status=1; \
	wait $$model || status=1; \
	cat build/test/unit_measure.out build/test/unit_rtl.out build/test/unit_model.out; \
	for suite in measure rtl model; do \
	    grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/test/unit_$$suite.out | tail -n 1; \
	done | \
	awk '{ p += $$1; f += $$3; n++ } \
	     END { if (n < 3) f += 3 - n; print "unit: " p " passed, " f " failed" }'; \
	exit $$status

test: all
	@status=0; $(MAKE) --no-print-directory unit-test || status=1; \
	signoff run signoff/caiven.toml || status=1; \
	exit $$status

signoff: all
	signoff run signoff/caiven.toml

# TYPICAL LOOP
loop: all
	python3 benches/run.py loop_typical --corner tt
	python3 tools/plot_lock.py build/bench/loop_typical/tt/loop.txt doc/lock_tt.png

loop-behavioural: all
	python3 benches/run.py loop_behavioural --corner tt

plots: measure
	python3 tools/plot_tuning.py
	python3 tools/plot_lock.py build/bench/loop_typical/tt/loop.txt doc/lock_tt.png

# TDC BENCH
# The tdc bench of signoff, standalone at the three corners.
tdc: all
	python3 benches/run.py tdc --corner tt
	python3 benches/run.py tdc --corner ss
	python3 benches/run.py tdc --corner ff
