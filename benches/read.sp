bausteinsram read testbench
* ----------------------------------------------------------------------
* read.sp   access time after a read of the complement
* ----------------------------------------------------------------------

.include ../cells/bausteinsram.sp
.include ../build/stimulus/read.sp

Xdut clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 bausteinsram

* KLU and a 2 ns print step took a column run from 102 s to 77 s at tt with
* the same errors and a split within 1.1 mV
.option method=trap klu
.tran 2n {stop_ns*1e-9}
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xdut.wl0) v(xdut.sae)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
run
wrdata read.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.sae)
.endc

.end
