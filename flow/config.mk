# ----------------------------------------------------------------------
# config.mk   sequencer design for the kit's OpenROAD flow
# ----------------------------------------------------------------------

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------

export DESIGN_NAME        = bsram_sequencer
export DESIGN_NICKNAME    = bsram_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(flow_dir)/../rtl/bsram_sequencer.sv
export SDC_FILE           = $(flow_dir)/bsram_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------

# ss_n40C_1v60 sits 20 mV under the macro's ss_cold corner. ff_n40C_1v95
# is the fastest view in the kit, so it bounds hold.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(kit_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan -------------------------------------------------------

# A fixed die wide enough for two straps of the met4 and met5 grid
export DIE_AREA          = 0 0 70 70
export CORE_AREA         = 5 5 65 65
export PLACE_DENSITY     = 0.35

# Ports get no buffers, so that the phase outputs and awake leave the
# sequencer from the gates that the RTL instantiates. The footer driver is
# also held against buffer removal.
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# ---- clock tree ------------------------------------------------------

export PRE_CTS_TCL       = $(flow_dir)/clock_tree.tcl

# The flip-flop branch is not padded to the clock gates' latency either,
# since the padding only costs hold buffers on every input.
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# ---- run -------------------------------------------------------------

export OR_SEED           = 42
