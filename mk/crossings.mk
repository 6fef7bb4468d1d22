# ----------------------------------------------------------------------
# crossings.mk   shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------

crossings_saved_goal := $(.DEFAULT_GOAL)
crossings_standalone := $(filter 1,$(words $(MAKEFILE_LIST)))

PYTHON ?= python3

CROSSINGS_CONFIG  ?= signoff/bausteinsram.toml
CROSSINGS_BENCHES ?= column hold standby offset
CROSSINGS_JOBS    ?= 8
CROSSINGS_DIR     ?= build/crossings

# The benches read the generated netlists, the hold cell and the stimulus
CROSSINGS_NEEDS ?= $(if $(crossings_standalone),,all)

.PHONY: crossings crossings-table crossings-test crossings-clean

# ----------------------------------------------------------------------
# Runs and table
# ----------------------------------------------------------------------

# 16 nominal runs, one ngspice thread each, outside CI
crossings: $(CROSSINGS_NEEDS)
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --benches $(CROSSINGS_BENCHES) \
	  --jobs $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)

# the table again from the runs already in CROSSINGS_DIR
crossings-table:
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --benches $(CROSSINGS_BENCHES) \
	  --out $(CROSSINGS_DIR) --table-only

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

crossings-test:
	$(PYTHON) -m pytest -q tests/test_crossings.py

crossings-clean:
	rm -rf $(CROSSINGS_DIR)

# Leave the including Makefile's default goal alone
ifneq ($(crossings_standalone),)
.DEFAULT_GOAL := crossings
else
.DEFAULT_GOAL := $(crossings_saved_goal)
endif
