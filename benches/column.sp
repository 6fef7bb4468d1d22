bausteinsram column testbench
* ----------------------------------------------------------------------
* column.sp   one slice with the macro's decoder and sense timing
* ----------------------------------------------------------------------

.include ../build/bsram_sequencer_column.sp
.include ../cells/bsram_column.sp
.include ../cells/bsram_replica.sp
.include ../build/stimulus/column.sp

* ---- loads of the 15 other columns -----------------------------------
* Each other column is its input charge over vdd (2.4, 7.8 and 5.6 fF on
* pre_n, write_en and awake, at tt) and the wire of the drawn slice as
* extracted (1.46, 3.28, 1.53, 1.44 and 1.42 fF on wordline, sae, pre_n,
* write_en and awake). The write driver's enable inverter adds 3.5 fF to
* the 4.3 fF that write_en took without it, the difference of two ramps
* of write_en on the slice. The wordline and sae charges, 2.8 and 5.5 fF a
* column, make column 0's smallest split at sae at ss_cold match the
* function bench within 1 mV. The charges measured at tt (2.9 and
* 6.0 fF) moved the sae mid-point 35 ps late and gave 25 mV more split.
* The sequencer is cut to the cells that drive one column, with the same
* gate depth.
.param wordline_load  = '15*(2.8f + 1.46f)'
.param sae_load       = '15*(5.5f + 3.28f)'
.param precharge_load = '15*(2.4f + 1.53f)'
.param write_load     = '15*(7.8f + 1.44f)'
.param awake_load     = '15*(5.6f + 1.42f)'

* ---- macro without 15 columns ----------------------------------------
.subckt column_slice clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 dout0 vdd
Xsequencer clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 sae wl_far addr_q0 addr_q1 addr_q2 addr_q3 din_q0 wl_en write_en pre_n sense awake vdd 0 bsram_sequencer_column
Xpredecode_low addr_q0 addr_q1 wl_en awake pa0 pa1 pa2 pa3 vdd 0 bsram_predecoder
Xpredecode_high addr_q2 addr_q3 wl_en awake pb0 pb1 pb2 pb3 vdd 0 bsram_predecoder
Xwordline0 pa0 pb0 wl0 vdd 0 bsram_wordline_driver
Xwordline1 pa1 pb0 wl1 vdd 0 bsram_wordline_driver
Xwordline2 pa2 pb0 wl2 vdd 0 bsram_wordline_driver
Xwordline3 pa3 pb0 wl3 vdd 0 bsram_wordline_driver
Xwordline4 pa0 pb1 wl4 vdd 0 bsram_wordline_driver
Xwordline5 pa1 pb1 wl5 vdd 0 bsram_wordline_driver
Xwordline6 pa2 pb1 wl6 vdd 0 bsram_wordline_driver
Xwordline7 pa3 pb1 wl7 vdd 0 bsram_wordline_driver
Xwordline8 pa0 pb2 wl8 vdd 0 bsram_wordline_driver
Xwordline9 pa1 pb2 wl9 vdd 0 bsram_wordline_driver
Xwordline10 pa2 pb2 wl10 vdd 0 bsram_wordline_driver
Xwordline11 pa3 pb2 wl11 vdd 0 bsram_wordline_driver
Xwordline12 pa0 pb3 wl12 vdd 0 bsram_wordline_driver
Xwordline13 pa1 pb3 wl13 vdd 0 bsram_wordline_driver
Xwordline14 pa2 pb3 wl14 vdd 0 bsram_wordline_driver
Xwordline15 pa3 pb3 wl15 vdd 0 bsram_wordline_driver
Xreplica wl_en awake pre_n sense wl_far sae vdd 0 bsram_replica
Xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae din_q0 write_en awake dout0 vdd 0 bsram_column

Cwl0 wl0 0 {wordline_load}
Cwl1 wl1 0 {wordline_load}
Cwl2 wl2 0 {wordline_load}
Cwl3 wl3 0 {wordline_load}
Cwl4 wl4 0 {wordline_load}
Cwl5 wl5 0 {wordline_load}
Cwl6 wl6 0 {wordline_load}
Cwl7 wl7 0 {wordline_load}
Cwl8 wl8 0 {wordline_load}
Cwl9 wl9 0 {wordline_load}
Cwl10 wl10 0 {wordline_load}
Cwl11 wl11 0 {wordline_load}
Cwl12 wl12 0 {wordline_load}
Cwl13 wl13 0 {wordline_load}
Cwl14 wl14 0 {wordline_load}
Cwl15 wl15 0 {wordline_load}
Csae sae 0 {sae_load}
Cprecharge pre_n 0 {precharge_load}
Cwrite write_en 0 {write_load}
Cawake awake 0 {awake_load}
.ends column_slice

Xdut clk rst_n ce we sleep addr0 addr1 addr2 addr3 din0 dout0 vdd column_slice

* KLU and a 2 ns print step took a column run from 102 s to 77 s at tt with
* the same errors and a split within 1.1 mV
* Device bypass cut samples 1 to 3 at ss_cold from 122 to 135 s of CPU a
* run to 77 to 93 s, with the same errors on samples 1 to 5. The split
* moved by 0.3 to 8.3 mV. It is read between timepoints about 125 ps
* apart while it grows by 0.7 mV/ps, and a reltol of 9e-4 alone moves it
* by 16 mV.
* Node and current tolerances of 1 mV and 10 nA, no looser than reltol
* already allows on nodes above 1 V, let bypass skip more devices. With
* one reset cycle less in the stimulus, the nominal run at ss_cold went
* from 104 to 114 s of CPU to 82 s, and at tt from 95 s to 89 s, with the
* same errors and the split 12.2 mV higher and 8.5 mV lower.
.option method=trap klu bypass=1 vntol=1e-3 abstol=1e-8
.tran 2n {stop_ns*1e-9}
.save v(clk) v(xdut.sae) v(dout0) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
run
wrdata column.txt v(clk) v(xdut.sae) v(dout0) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb)
.endc

.end
