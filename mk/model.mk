# ----------------------------------------------------------------------
# model.mk   model sweep, figures and tests
# ----------------------------------------------------------------------

model_saved_goal := $(.DEFAULT_GOAL)

PYTHON       ?= python3
MODEL_CONFIG ?= signoff/bausteinsram.toml
MODEL_DIR    := build/model
MODEL_JOBS   ?= 1

.PHONY: model-sweep model-plot model-test model-clean

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
# Nine runs of the model bench at tt over temperature and supply, each
# with the macro's read testbench beside the access model. The csv files
# are written even when a run fails, and failures.txt lists them with
# the reason that the bench gave.

model-sweep: all
	$(PYTHON) model/sweep.py --config $(MODEL_CONFIG) --out $(MODEL_DIR) --jobs $(MODEL_JOBS)

$(MODEL_DIR)/sweep.csv:
	$(MAKE) model-sweep

# ----------------------------------------------------------------------
# Figures and tests
# ----------------------------------------------------------------------

model-plot: $(MODEL_DIR)/sweep.csv
	$(PYTHON) scripts/plot_model.py $(MODEL_DIR)/sweep.csv --leakage doc/model_leakage.png \
	    --access-data $(MODEL_DIR)/access.csv --access doc/model_access.png

model-test:
	$(PYTHON) -m pytest -q tests/test_model_fit.py tests/test_model_balance.py tests/test_model_access.py

model-clean:
	rm -rf $(MODEL_DIR)

.DEFAULT_GOAL := $(model_saved_goal)
