# ----------------------------------------------------------------------
# synth.tcl   map bsram_sequencer to sky130_fd_sc_hd
# ----------------------------------------------------------------------

yosys -import

foreach name {PDK_ROOT SYNTH_RTL SYNTH_JSON SYNTH_VERILOG} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "synth.tcl: $name is not set"
  }
}

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if {![file readable $liberty]} {
  error "synth.tcl: cannot read $liberty"
}

# Probe and low-power cells have extra supply pins and no use here
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# ----------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------

read_liberty -lib $liberty
read_slang --top bsram_sequencer $::env(SYNTH_RTL)
hierarchy -check -top bsram_sequencer

# ----------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------

synth -top bsram_sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ----------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------

check -assert -noinit -mapped
tee -o [file rootname $::env(SYNTH_JSON)].stat stat -liberty $liberty
write_json $::env(SYNTH_JSON)
write_verilog -noattr $::env(SYNTH_VERILOG)
