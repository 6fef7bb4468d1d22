# ----------------------------------------------------------------------
# bsram_sequencer.sdc   sequencer constraints inside the macro
# ----------------------------------------------------------------------

# ---- clock -----------------------------------------------------------

# Minimum period of the macro
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- macro pins ------------------------------------------------------

# The macro testbenches drive every pin through a buf_2 and move the
# inputs 1 ns after the rising edge.
set macro_pins   [get_ports {clk rst_n ce we sleep addr[*] din[*]}]
set macro_inputs [get_ports {rst_n ce we sleep addr[*] din[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $macro_pins
set_input_delay -clock clk -max 1.0 $macro_inputs
set_input_delay -clock clk -min 1.0 $macro_inputs

# ---- gate loads from the macro netlist -------------------------------

# Gate capacitance per um2 of gate area (pF), from the kit's tt Liberty:
# inv_4 pin A is 9.004 fF on four 0.65 um nfets and four 1.00 um pfets,
# all 0.15 um long. Its overlap part is taken per area too, so the longer
# array devices read a few percent high.
set gate_cap [expr {0.009004 / (4 * (0.65 + 1.00) * 0.15)}]

# Gate areas in um2, as W x L of the devices that each net reaches
set nand_input     [expr {0.64 * 0.15 + 1.0 * 0.15}]
set inverter_input [expr {0.84 * 0.35 + 0.42 * 0.15}]
set precharge      [expr {2 * 0.84 * 0.15 + 0.42 * 0.15}]
set sense_amp_sae  [expr {4 * 0.42 * 0.15 + 1.0 * 0.18}]

# Each wl_en or awake_far load is one NAND input: four in each of the two
# predecoders, one in the dummy row's decode and one in the replica
# wordline driver.
set row_enable [expr {10 * $nand_input}]

# addr_q, one predecoder: its address inverter and two decode NANDs
set_load [expr {$gate_cap * ($inverter_input + 2 * $nand_input)}] [get_ports {addr_q[*]}]

# din_q, one write driver: its data inverter and the blb pull-down (2/0.15)
set_load [expr {$gate_cap * ($inverter_input + 2.0 * 0.15)}] [get_ports {din_q[*]}]

# wl_en, the row enables
set_load [expr {$gate_cap * $row_enable}] [get_ports wl_en]

# write_en, 16 write drivers with two 3/0.25 enable nfets each
set_load [expr {$gate_cap * 16 * 2 * 3.0 * 0.25}] [get_ports write_en]

# pre_n, 16 column precharges and the replica's
set_load [expr {$gate_cap * 17 * $precharge}] [get_ports pre_n]

# sense, the replica's sae gate (pfet 1/0.15, nfet 4/0.15)
set_load [expr {$gate_cap * (1.0 + 4.0) * 0.15}] [get_ports sense]

# awake, 16 column footers (4/0.15) and the row enables through awake_far.
# The 68 ohm of the footer line is left out.
set_load [expr {$gate_cap * (16 * 4.0 * 0.15 + $row_enable)}] [get_ports awake]

# ---- replica returns -------------------------------------------------

# sae and wl_far come back from the replica within the same access and
# only shape the phase pulses. They get no input delay, because the
# replica loop is timed in the transistor-level benches of the macro.
# Their drivers are given as the kit inverter nearest in W/L (sae driver
# 6/0.25 and 5/0.15, dummy wordline driver 1.18/0.25 and 0.42/0.15), and
# their loads as the gates they reach in the array (16 sense amplifiers,
# and 4 dummy cells with two 0.42/1.0 access devices plus the 6 fF wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports sae]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports wl_far]
set_load [expr {$gate_cap * 16 * $sense_amp_sae}] [get_ports sae]
set_load [expr {$gate_cap * 4 * 2 * 0.42 * 1.0 + 0.006}] [get_ports wl_far]

# ---- outputs ---------------------------------------------------------

# No output delay is set. The phase outputs are pulses of the gated
# clocks, and their order against the array and addr_q/din_q is checked
# in the transistor-level benches of the macro.
