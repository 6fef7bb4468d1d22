# ----------------------------------------------------------------------
# analog.mk   device tables and generated analog netlists
# ----------------------------------------------------------------------

analog_saved_goal := $(.DEFAULT_GOAL)
analog_standalone := $(filter 1,$(words $(MAKEFILE_LIST)))

PYTHON ?= python3

TABLES_DIR   := build/tables
TABLES       := $(TABLES_DIR)/gm_id.csv $(TABLES_DIR)/off_current.csv $(TABLES_DIR)/fo4_delay.csv
HOLD_CELL    := build/cells/bsram_bitcell_hold.sp

analog_need_kit = @test -n "$(PDK_ROOT)" || { echo "analog.mk: PDK_ROOT is not set" >&2; exit 1; }

.PHONY: analog tables hold-cell analog-test analog-clean

analog: tables hold-cell

# ----------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------

tables: $(TABLES)

$(TABLES) &: model/tables.py
	$(analog_need_kit)
	$(PYTHON) model/tables.py --out $(TABLES_DIR) --jobs 2

# ----------------------------------------------------------------------
# Hold-margin cell variant
# ----------------------------------------------------------------------

hold-cell: $(HOLD_CELL)

$(HOLD_CELL): cells/bsram_bitcell.sp scripts/make_hold_cell.py
	$(PYTHON) scripts/make_hold_cell.py cells/bsram_bitcell.sp $@

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

analog-test:
	$(PYTHON) -m pytest -q tests/test_tables.py tests/test_make_hold_cell.py tests/test_butterfly.py

analog-clean:
	rm -rf $(TABLES_DIR) $(HOLD_CELL)

# Leave the including Makefile's default goal alone
ifneq ($(analog_standalone),)
.DEFAULT_GOAL := analog
else
.DEFAULT_GOAL := $(analog_saved_goal)
endif
