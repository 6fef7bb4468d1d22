# ----------------------------------------------------------------------
# logic.mk   sequencer synthesis, netlist and logic benches
# ----------------------------------------------------------------------

logic_saved_goal := $(.DEFAULT_GOAL)
logic_standalone := $(filter 1,$(words $(MAKEFILE_LIST)))

PYTHON   ?= python3
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_BUILD  := build/logic
LOGIC_RTL    := rtl/bsram_sequencer.sv
LOGIC_JSON   := $(LOGIC_BUILD)/bsram_sequencer.json
LOGIC_GATES  := $(LOGIC_BUILD)/bsram_sequencer_gates.v
LOGIC_SPICE  := build/bsram_sequencer.sp
LOGIC_VIEWS  := build/bsram_sequencer_cells.sp
LOGIC_MODELS  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The kit's models put a unit delay on flip-flops and latches only
LOGIC_IVERILOG_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

logic_need_kit = @test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }

# ----------------------------------------------------------------------
# Synthesis and netlist
# ----------------------------------------------------------------------

.PHONY: logic logic-test logic-clean

LOGIC_COLUMN := build/bsram_sequencer_column.sp

logic: $(LOGIC_SPICE) $(LOGIC_COLUMN)

$(LOGIC_JSON) $(LOGIC_GATES) &: $(LOGIC_RTL) scripts/synth.tcl
	$(logic_need_kit)
	@mkdir -p $(LOGIC_BUILD)
	SYNTH_RTL=$(LOGIC_RTL) SYNTH_JSON=$(LOGIC_JSON) SYNTH_VERILOG=$(LOGIC_GATES) \
	  $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth.tcl

# the kit cells that the sequencer uses, extracted from the kit's layouts
$(LOGIC_VIEWS): $(LOGIC_JSON) scripts/extract_cells.py scripts/netlist_from_json.py
	$(logic_need_kit)
	$(PYTHON) scripts/extract_cells.py $(LOGIC_JSON) -o $@ --work $(LOGIC_BUILD)/extract

$(LOGIC_SPICE): $(LOGIC_JSON) $(LOGIC_VIEWS) scripts/netlist_from_json.py
	$(logic_need_kit)
	$(PYTHON) scripts/netlist_from_json.py $(LOGIC_JSON) --top bsram_sequencer --views $(LOGIC_VIEWS) -o $@

# the column testbench needs only the cone of one column's inputs
$(LOGIC_COLUMN): $(LOGIC_JSON) $(LOGIC_VIEWS) scripts/netlist_from_json.py
	$(logic_need_kit)
	$(PYTHON) scripts/netlist_from_json.py $(LOGIC_JSON) --top bsram_sequencer --views $(LOGIC_VIEWS) -o $@ \
	  --name bsram_sequencer_column \
	  --keep addr_q0 addr_q1 addr_q2 addr_q3 din_q0 wl_en write_en pre_n sense awake

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

# bench module, run name, design sources
define logic_bench
	$(IVERILOG) $(LOGIC_IVERILOG_FLAGS) -s $(1) -o $(LOGIC_BUILD)/$(2).vvp \
	  tests/logic/$(1).sv $(3) $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v
	$(VVP) -n $(LOGIC_BUILD)/$(2).vvp > $(LOGIC_BUILD)/$(2).log; \
	  status=$$?; sed 's/^/$(2): /' $(LOGIC_BUILD)/$(2).log; test $$status -eq 0
	@grep -qx 'failures = 0' $(LOGIC_BUILD)/$(2).log || { echo "$(2): failed" >&2; exit 1; }
endef

logic-test: $(LOGIC_SPICE) $(LOGIC_GATES)
	$(logic_need_kit)
	$(call logic_bench,bsram_sequencer_tb,rtl,$(LOGIC_RTL))
	$(call logic_bench,bsram_sequencer_reset_tb,rtl_reset,$(LOGIC_RTL))
	@grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/rtl_reset.log || { echo "rtl_reset: unknown outputs" >&2; exit 1; }
	$(call logic_bench,bsram_sequencer_tb,gates,$(LOGIC_GATES))
	$(call logic_bench,bsram_sequencer_reset_tb,gates_reset,$(LOGIC_GATES))
	@grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/gates_reset.log || { echo "gates_reset: unknown outputs" >&2; exit 1; }
	$(PYTHON) -m pytest -q tests/test_netlist_from_json.py tests/test_extract_cells.py

logic-clean:
	rm -rf $(LOGIC_BUILD) $(LOGIC_SPICE) $(LOGIC_COLUMN) $(LOGIC_VIEWS)

# Leave the including Makefile's default goal alone
ifneq ($(logic_standalone),)
.DEFAULT_GOAL := logic
else
.DEFAULT_GOAL := $(logic_saved_goal)
endif
