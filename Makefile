# ----------------------------------------------------------------------
# Makefile   builds and checks the bausteinsram macro
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/bausteinsram.toml
CORNER  ?= tt

.PHONY: all netlists stimulus test typical signoff sense-alone clean

all: netlists logic stimulus build/cells/bsram_bitcell_hold.sp gds

include mk/logic.mk
include mk/analog.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/model.mk

# ---- generated netlists ----------------------------------------------

netlists: cells/bsram_column.sp cells/bsram_replica.sp cells/bausteinsram.sp

cells/bsram_column.sp cells/bsram_replica.sp cells/bausteinsram.sp &: scripts/make_netlists.py
	$(PYTHON) scripts/make_netlists.py

# ---- testbench stimulus ----------------------------------------------

stimulus: build/stimulus/function.sp

build/stimulus/function.sp: scripts/make_stimulus.py
	$(PYTHON) scripts/make_stimulus.py build/stimulus

# ---- checks ----------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# the macro at one corner, bench by bench
typical: all
	for bench in function read wake energy standby hold; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

signoff: all
	signoff run $(CONFIG)

# one sense amplifier alone, outside sign-off
sense-alone:
	$(PYTHON) scripts/sense_alone.py --corner $(CORNER)

clean:
	rm -rf build
