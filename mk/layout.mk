# ----------------------------------------------------------------------
# layout.mk   column slice layout and its picture
# ----------------------------------------------------------------------

layout_saved_goal := $(.DEFAULT_GOAL)
layout_standalone := $(filter 1,$(words $(MAKEFILE_LIST)))

PYTHON ?= python3

LAYOUT_GDS   := build/gds/bsram_column.gds
LAYOUT_PNG   := doc/bsram_column_layout.png
LAYOUT_CELLS := cells/bsram_bitcell.sp cells/bsram_footer.sp cells/bsram_precharge.sp \
                cells/bsram_write_driver.sp cells/bsram_sense_amp.sp

layout_need_klayout = @test -n "$(PYTHON_EXE)" || { echo "layout.mk: PYTHON_EXE is not set" >&2; exit 1; }

.PHONY: gds layout-png layout-test layout-clean

# ----------------------------------------------------------------------
# Column slice
# ----------------------------------------------------------------------

gds: $(LAYOUT_GDS)

$(LAYOUT_GDS): scripts/draw_column.py $(LAYOUT_CELLS)
	$(PYTHON) scripts/draw_column.py --cells cells --out $@

# The picture is committed, so it is remade only on request.
layout-png: $(LAYOUT_GDS)
	$(layout_need_klayout)
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_PNG)

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

layout-test:
	$(PYTHON) -m pytest -q tests/test_draw_column.py

layout-clean:
	rm -f $(LAYOUT_GDS)

# Leave the including Makefile's default goal alone
ifneq ($(layout_standalone),)
.DEFAULT_GOAL := gds
else
.DEFAULT_GOAL := $(layout_saved_goal)
endif
