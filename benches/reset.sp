bausteinsram reset testbench
* ----------------------------------------------------------------------
* reset.sp   reset in mid-write of word 15
* ----------------------------------------------------------------------

.include ../cells/bausteinsram.sp
.include ../build/stimulus/reset.sp

Xdut clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 bausteinsram

* KLU and a 2 ns print step took a column run from 102 s to 77 s at tt with
* the same errors and a split within 1.1 mV
* Device bypass took the run at fs_hot from 269 s to 214 s of CPU with
* the same errors, the splits within 5.1 mV and the sense margin 9 ps
* longer.
.option method=trap klu bypass=1
.tran 2n {stop_ns*1e-9}
.save v(clk) v(xdut.sae) v(xdut.xcolumn0.vgnd) v(xdut.xcolumn15.vgnd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.pre_n) v(xdut.wl_far)
.save v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.bl) v(xdut.xcolumn1.blb) v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb) v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb) v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.bl) v(xdut.xcolumn7.blb) v(xdut.xcolumn8.bl) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.bl) v(xdut.xcolumn9.blb) v(xdut.xcolumn10.bl) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.bl) v(xdut.xcolumn11.blb) v(xdut.xcolumn12.bl) v(xdut.xcolumn12.blb) v(xdut.xcolumn13.bl) v(xdut.xcolumn13.blb) v(xdut.xcolumn14.bl) v(xdut.xcolumn14.blb) v(xdut.xcolumn15.bl) v(xdut.xcolumn15.blb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
run
wrdata reset.txt v(clk) v(xdut.sae) v(xdut.xcolumn0.vgnd) v(xdut.xcolumn15.vgnd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.bl) v(xdut.xcolumn1.blb) v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb) v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb) v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.bl) v(xdut.xcolumn7.blb) v(xdut.xcolumn8.bl) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.bl) v(xdut.xcolumn9.blb) v(xdut.xcolumn10.bl) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.bl) v(xdut.xcolumn11.blb) v(xdut.xcolumn12.bl) v(xdut.xcolumn12.blb) v(xdut.xcolumn13.bl) v(xdut.xcolumn13.blb) v(xdut.xcolumn14.bl) v(xdut.xcolumn14.blb) v(xdut.xcolumn15.bl) v(xdut.xcolumn15.blb) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.pre_n) v(xdut.wl_far)
.endc

.end
