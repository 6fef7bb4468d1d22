bausteinsram wake testbench
* ----------------------------------------------------------------------
* wake.sp   read at the edge that leaves standby
* ----------------------------------------------------------------------

.include ../cells/bausteinsram.sp
.include ../build/stimulus/wake.sp

Xdut clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 bausteinsram

* Standby holds for 10 s with the clock stopped, so the virtual ground
* reaches its leakage balance; the large maximum step keeps that cheap.
.option gmin=1e-18

* KLU took a run from 545 s to 150 s of CPU at ss_cold, and from about
* 226 s to 136 s at tt and ff_hot. wake_ns moved by at most 1.1 ps and
* standby_pin_na by 0.8% at tt and 0.1% at ff_hot. The 57 pA at ss_cold
* moved by 11%, which is a few times abstol.
* A 20 ms step limit and no idle cycle after the measured read took the
* run at ss_cold from 156 s to 129 s of CPU, with wake_ns 10 ps shorter,
* vgnd at the wake edge 6.5 mV higher and the 50 pA at the pin 27% higher.
* A 50 ms limit took it to 116 s but left vgnd 10 mV lower, under 90% of
* the hold bench's settled value.
.option method=gear klu
.tran 0.5n {stop_ns*1e-9} 0 20m
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save i(vdd) v(xdut.wl5) v(xdut.awake_16) v(xdut.xcolumn15.vgnd) v(xdut.xcolumn0.vgnd) v(xdut.sae)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
run
wrdata wake.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl5) v(xdut.awake_16) v(xdut.xcolumn15.vgnd) v(xdut.xcolumn0.vgnd) v(xdut.sae) i(vdd)
.endc

.end
