# CORNER CROSSINGS
# Every bench of benches/crossings.toml at each of its crossings, one signoff sim of one corner into
# build/crossings/CROSSING.BENCH, then the table. CROSSING_JOBS sims run at once, one core each.
CROSSING_JOBS ?= 3
CROSSING_OUT ?= build/crossings
CROSSING_LIST ?= benches/crossings.toml
CROSSING_TABLE ?= doc/crossings.md
CROSSING_CONFIG := signoff/caiven.toml

# An empty CROSSING_RUNS is every run of the list, the dco bench's first.
CROSSING_RUNS ?=
CROSSING_ALL = $(or $(CROSSING_RUNS),$(shell python3 tools/crossing_table.py --crossings $(CROSSING_LIST) --list))

.PHONY: crossings crossing-sims crossing-table

crossings: all
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-sims
	$(MAKE) --no-print-directory crossing-table

crossing-sims: $(addprefix crossing-sim-,$(CROSSING_ALL))

# The commit, command, exit status and CPU time go beside each report, so the table can name the run. A
# sim that exits non-zero (a row not met, or a bench that stopped) still leaves its log for the table.
crossing-sim-%:
	@mkdir -p $(CROSSING_OUT)
	@rm -rf $(CROSSING_OUT)/$*
	@arguments="$$(python3 tools/crossing_table.py --crossings $(CROSSING_LIST) --arguments $*)" || exit 1; \
	command="signoff sim $(CROSSING_CONFIG) $$arguments -j 1 --out $(CROSSING_OUT)/$*"; \
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	echo "$$command"; \
	/usr/bin/time -f '%U %S' -o $(CROSSING_OUT)/$*.time $$command > $(CROSSING_OUT)/$*.log 2>&1; status=$$?; \
	mkdir -p $(CROSSING_OUT)/$*; \
	printf 'commit = %s\ncommand = %s\nstatus = %s\ncpu_seconds = %s\n' "$$commit" "$$command" "$$status" \
	    "$$(tail -n 1 $(CROSSING_OUT)/$*.time | awk 'NF == 2 { print $$1 + $$2 }')" > $(CROSSING_OUT)/$*/run.txt; \
	tail -n 3 $(CROSSING_OUT)/$*.log

crossing-table:
	python3 tools/crossing_table.py --config $(CROSSING_CONFIG) --crossings $(CROSSING_LIST) --runs $(CROSSING_OUT) \
	    --out $(CROSSING_TABLE)
