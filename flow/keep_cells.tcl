# ----------------------------------------------------------------------
# keep_cells.tcl   hold the sequencer's footer driver
# ----------------------------------------------------------------------

# remove_buffers at global placement would otherwise take out the
# instantiated buf_16 on awake. The phase gates cannot be held this way,
# because the clock tree reconnects the gated-clock pins of every gate
# that a dlclkp drives.
set instance [[ord::get_db_block] findInst awake_driver]
if {$instance eq "NULL"} {
  error "keep_cells.tcl: no instance awake_driver in the netlist"
}
set_dont_touch awake_driver
