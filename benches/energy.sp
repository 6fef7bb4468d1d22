bausteinsram energy testbench
* ----------------------------------------------------------------------
* energy.sp   supply charge of a read and an idle cycle, by block
* ----------------------------------------------------------------------

.include ../build/stimulus/energy.sp

* ---- supplies by block -----------------------------------------------
* Each group of blocks has a supply source of its own with the ramp of the
* stimulus's vdd, which is left with no load. benches/energy.py adds the
* sources and builds the macro and slice with split supplies. Meters of
* 0 V in series with vdd made the run ten times slower.
Xdut clk rst_n ce we sleep addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_amplifier vdd_output_latch vdd_bitline vdd_cell vdd_write_driver vdd_sae vdd_decoder vdd_sequencer vdd_replica
+ 0 bausteinsram_metered

* KLU and a 2 ns print step took a column run from 102 s to 77 s at tt with
* the same errors and a split within 1.1 mV
.option method=trap klu
.tran 2n {stop_ns*1e-9}
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save i(vdd) v(xdut.sae)
.save i(vsupply_amplifier) i(vsupply_output_latch) i(vsupply_bitline) i(vsupply_cell) i(vsupply_write_driver) i(vsupply_sae) i(vsupply_decoder) i(vsupply_sequencer) i(vsupply_replica)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
run
wrdata energy.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vdd) v(xdut.sae) i(vsupply_amplifier) i(vsupply_output_latch) i(vsupply_bitline) i(vsupply_cell) i(vsupply_write_driver) i(vsupply_sae) i(vsupply_decoder) i(vsupply_sequencer) i(vsupply_replica)
.endc

.end
