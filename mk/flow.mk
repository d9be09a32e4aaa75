# OPENROAD FLOW
# The stock ORFS flow of the logic into build/flow, then the picture of its routed layout.
FLOW_WORK ?= build/flow
FLOW_RESULTS = $(FLOW_WORK)/results/asap7/caiven/base
PYTHON_EXE ?= python3

.PHONY: flow

flow:
	flow/run.sh $(FLOW_WORK)
	$(PYTHON_EXE) tools/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/flow_layout.png
