bausteinsram function testbench
* ----------------------------------------------------------------------
* function.sp   checkerboard and inverse through the whole macro
* ----------------------------------------------------------------------

.include ../cells/bausteinsram.sp
.include ../build/stimulus/function.sp

Xdut clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 bausteinsram

* KLU and a 2 ns print step took a column run from 102 s to 77 s at tt with
* the same errors and a split within 1.1 mV
* Device bypass took the runs at tt, ss_cold, ff_hot, fs_hot and sf_cold
* from 12.3, 14.0, 11.7, 10.7 and 20.7 min (run CI-8, eight runs at once)
* to 8.4, 9.3, 8.2, 7.6 and 13.3 min (five at once), with the same errors,
* dout moves and overlaps. The splits at sae moved by up to 29 mV (the
* largest, ss_cold), the sense margin by up to 34 ps and the highest vgnd
* by up to 5.6 mV; the splits are read between timepoints about 125 ps
* apart while they grow by about 0.7 mV/ps (failure 6.4).
* Node and current tolerances of 1 mV and 10 nA, as in the column bench,
* took the run at tt from 7.2 to 6.1 min (two runs at once) with the same
* errors, dout moves and overlaps, the splits 3.8 and 10.6 mV lower and
* the largest inequality at 0.36 mV in place of 0.09 mV.
.option method=trap klu bypass=1 vntol=1e-3 abstol=1e-8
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
wrdata function.txt v(clk) v(xdut.sae) v(xdut.xcolumn0.vgnd) v(xdut.xcolumn15.vgnd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.bl) v(xdut.xcolumn1.blb) v(xdut.xcolumn2.bl) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.bl) v(xdut.xcolumn3.blb) v(xdut.xcolumn4.bl) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.bl) v(xdut.xcolumn5.blb) v(xdut.xcolumn6.bl) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.bl) v(xdut.xcolumn7.blb) v(xdut.xcolumn8.bl) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.bl) v(xdut.xcolumn9.blb) v(xdut.xcolumn10.bl) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.bl) v(xdut.xcolumn11.blb) v(xdut.xcolumn12.bl) v(xdut.xcolumn12.blb) v(xdut.xcolumn13.bl) v(xdut.xcolumn13.blb) v(xdut.xcolumn14.bl) v(xdut.xcolumn14.blb) v(xdut.xcolumn15.bl) v(xdut.xcolumn15.blb) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.pre_n) v(xdut.wl_far)
.endc

.end
