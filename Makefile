-include mk/*.mk

.PHONY: all test unit-test signoff loop loop-behavioural plots tdc jitter-plot

all: measure rtl

# The three unit suites run side by side, each into its own file, and the last count line of each is
# summed.
unit-test: measure rtl
	@mkdir -p build/test
	@status=0; \
	$(MAKE) --no-print-directory measure-test > build/test/unit_measure.out 2>&1 & measure=$$!; \
	$(MAKE) --no-print-directory rtl-test > build/test/unit_rtl.out 2>&1 & rtl=$$!; \
	$(MAKE) --no-print-directory model-test > build/test/unit_model.out 2>&1 & model=$$!; \
	wait $$measure || status=1; \
	wait $$rtl || status=1; \
	wait $$model || status=1; \
	for suite in measure rtl model; do cat build/test/unit_$$suite.out; done; \
	for suite in measure rtl model; do \
	    grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/test/unit_$$suite.out | tail -n 1; \
	done | \
	awk '{ p += $$1; f += $$3; n++ } \
	     END { if (n < 3) f += 3 - n; print "unit: " p " passed, " f " failed" }'; \
	exit $$status

# signoff runs while the unit suites do, into a file. Its report is printed last, so that its verdict is
# the final line, after the CPU time of every process that this target started. times runs in the
# recipe's own shell, because a subshell counts no children.
test: all
	@mkdir -p build/test
	@status=0; \
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	signoff run signoff/caiven.toml > build/test/signoff.out 2>&1 & signoff_run=$$!; \
	$(MAKE) --no-print-directory unit-test || status=1; \
	wait $$signoff_run || status=1; \
	mkdir -p build/signoff/caiven; printf 'commit = %s\ncommand = signoff run signoff/caiven.toml\n' "$$commit" > build/signoff/caiven/run.txt; \
	times > build/test/times.out; \
	tail -n 1 build/test/times.out | tr 'ms' '  ' | \
	awk 'NF != 4 { print "error: no CPU time from times"; exit 1 } \
	     { printf "CPU of the unit suites and signoff: %.1f minutes (user and system)\n", ($$1 * 60 + $$2 + $$3 * 60 + $$4) / 60 }' \
	    || status=1; \
	cat build/test/signoff.out; \
	exit $$status

# The commit goes beside the report, for the wire-load table.
signoff: all
	@commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	status=0; signoff run signoff/caiven.toml || status=$$?; \
	mkdir -p build/signoff/caiven; printf 'commit = %s\ncommand = signoff run signoff/caiven.toml\n' "$$commit" > build/signoff/caiven/run.txt; \
	exit $$status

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

# JITTER PLOT
# Phase noise by source from the spectrum that a model bench run left, e.g. after
# signoff sim signoff/caiven.toml model --corner ss --out build/signoff/caiven.sim.model_ss
JITTER_CORNER ?= tt
jitter-plot:
	python3 tools/plot_jitter.py build/signoff/caiven.sim.model_$(JITTER_CORNER)/spec/model/$(JITTER_CORNER)/phase_noise.csv \
	    doc/phase_noise_$(JITTER_CORNER).png --title "Phase noise at 3.0 GHz by source, $(JITTER_CORNER) (estimate, model)"
