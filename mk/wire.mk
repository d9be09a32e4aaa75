# WIRE-LOAD STUDY
# Every bench that a row names, at the three corners with the ring and TDC wire loads doubled, one
# signoff sim a bench into build/wire/BENCH, then the table against the last signoff run. A sim runs its
# corners side by side, so WIRE_JOBS sims take up to three times as many cores, and the model bench adds one.
WIRE_JOBS ?= 3
WIRE_CORNER_JOBS ?= 3
WIRE_SCALE ?= 2
WIRE_CORNERS ?= tt,ss,ff
WIRE_OUT ?= build/wire
WIRE_BASE ?= build/signoff/caiven/report.json
WIRE_TABLE ?= doc/wire_loads.md
WIRE_CONFIG := signoff/caiven.toml

# An empty WIRE_BENCHES is every bench that a row names, and the table then covers every row.
WIRE_BENCHES ?=
WIRE_RUN_BENCHES = $(or $(WIRE_BENCHES),$(shell python3 tools/wire_table.py --list-benches --config $(WIRE_CONFIG)))
WIRE_SELECTION = $(if $(WIRE_BENCHES),--benches $(subst $(wire_space),$(wire_comma),$(strip $(WIRE_BENCHES))))
wire_comma := ,
wire_empty :=
wire_space := $(wire_empty) $(wire_empty)

.PHONY: wire-study wire-sims wire-table

wire-study: all
	$(MAKE) --no-print-directory -j$(WIRE_JOBS) wire-sims
	$(MAKE) --no-print-directory wire-table

wire-sims: $(addprefix wire-sim-,$(WIRE_RUN_BENCHES))

# The commit and command go beside each report, so the table can name the run that made it. A sim that
# exits non-zero (a row not met) still leaves its figures; a missing figure fails the table.
wire-sim-%:
	@mkdir -p $(WIRE_OUT)
	@rm -rf $(WIRE_OUT)/$*
	@command="signoff sim $(WIRE_CONFIG) $* --corner $(WIRE_CORNERS) --at wire_scale=$(WIRE_SCALE) -j $(WIRE_CORNER_JOBS) --out $(WIRE_OUT)/$*"; \
	commit="$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	echo "$$command"; \
	$$command > $(WIRE_OUT)/$*.log 2>&1; status=$$?; \
	mkdir -p $(WIRE_OUT)/$*; \
	printf 'commit = %s\ncommand = %s\nstatus = %s\n' "$$commit" "$$command" "$$status" > $(WIRE_OUT)/$*/run.txt; \
	tail -n 3 $(WIRE_OUT)/$*.log

wire-table:
	python3 tools/wire_table.py --config $(WIRE_CONFIG) --base $(WIRE_BASE) --study $(WIRE_OUT) \
	    --scale $(WIRE_SCALE) --corners $(WIRE_CORNERS) $(WIRE_SELECTION) --out $(WIRE_TABLE)
