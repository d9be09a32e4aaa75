# DATASHEET
# The generated parts of doc/datasheet.md from a signoff run's report.json or a folder of signoff sim
# folders. POWER names a run of the power bench of its own, when the report's has no split.
REPORT ?= build/signoff/caiven/report.json
POWER ?=

.PHONY: datasheet

datasheet:
	python3 tools/datasheet.py --report $(REPORT) $(if $(POWER),--power $(POWER)) --out doc/datasheet.md
