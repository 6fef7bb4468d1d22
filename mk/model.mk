# ----------------------------------------------------------------------
# model.mk   leakage model sweep, figures and tests
# ----------------------------------------------------------------------

model_saved_goal := $(.DEFAULT_GOAL)

PYTHON       ?= python3
MODEL_CONFIG ?= signoff/bausteinsram.toml
MODEL_DIR    := build/model

.PHONY: model-sweep model-plot model-test model-clean

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
# Nine runs of the model bench at tt over temperature and supply. The
# csv is written even when a run fails, and failures.txt lists them
# with the reason that the bench gave.

model-sweep: all
	$(PYTHON) model/sweep.py --config $(MODEL_CONFIG) --out $(MODEL_DIR)

$(MODEL_DIR)/sweep.csv:
	$(MAKE) model-sweep

# ----------------------------------------------------------------------
# Figures and tests
# ----------------------------------------------------------------------

model-plot: $(MODEL_DIR)/sweep.csv
	$(PYTHON) scripts/plot_model.py $(MODEL_DIR)/sweep.csv --leakage doc/model_leakage.png

model-test:
	$(PYTHON) -m pytest -q tests/test_model_fit.py tests/test_model_balance.py

model-clean:
	rm -rf $(MODEL_DIR)

.DEFAULT_GOAL := $(model_saved_goal)
