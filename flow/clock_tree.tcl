# ----------------------------------------------------------------------
# clock_tree.tcl   clock tree on clk alone
# ----------------------------------------------------------------------

# Below the clock gates, clk becomes the phase pulses and the latch
# enable. The tree builder would pad their latency to the flip-flop's
# with over a hundred delay buffers, although these pulses are timed
# against the array and not against the tree, so it leaves them alone.
set_cts_config -skip_nets {access_clk read_clk write_clk wl_en pre_n hold}
