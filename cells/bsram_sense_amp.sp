* ----------------------------------------------------------------------
* bsram_sense_amp.sp   latch-type sense amplifier with output latch
* ----------------------------------------------------------------------

.subckt bsram_sense_amp bl blb sae dout vdd vss

* latch precharge
* The bitlines reach only the input gates, and both latch outputs sit at
* vdd while sae is low, so a write or an early read never reaches dout.
* The four pfets are on in standby and refer no offset, so they stay at
* the least size.
Xpre_t  out_t  sae    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpre_c  out_c  sae    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpre_xt x_t    sae    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpre_xc x_c    sae    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* cross-coupled latch
* The n pair refers 0.6 of its threshold mismatch to the input, so each
* device is 1.5 um2. The p pair refers under 0.05 and stays small.
Xlat_pt out_t  out_c  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xlat_pc out_c  out_t  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xlat_nt out_t  out_c  x_t  vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
Xlat_nc out_c  out_t  x_c  vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

* input pair
* 3 um2 a device, for a 3 sigma offset under 20 mV together with the n
* latch. L stays at 0.5 um, because at 0.75 um the decision takes 1.5 ns
* at ss_cold.
Xin_t   x_t    bl     tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
Xin_c   x_c    blb    tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0

* tail at L = 0.25 um, because it sits off under a full supply in standby
Xtail   tail   sae    vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* output buffers
* Two equal inverters load out_t and out_c alike, whatever the output
* latch holds. A latch gate on out_t or out_c gives a data-dependent
* Miller load, which showed as 45 mV of hysteresis. The pfets sit off
* under a full supply in standby. At W = 1.5 um, L = 0.25 um leaks 20
* times less than 0.35 um at tt and 1.7 times more at ff_hot, where the
* amplifier still leaks less than with a nand latch. The nfets are on
* in standby and stay at the least size, which also keeps the switching
* point well below the dip of the losing side.
Xbuf_tp set    out_t  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
Xbuf_tn set    out_t  vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xbuf_cp reset  out_c  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
Xbuf_cn reset  out_c  vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* set-reset output latch
* set and reset rest low while sae is low, so the latch keeps dout
* through standby. Half of these devices then sit off under a full
* supply: the nfets are 1 um wide at L = 0.25 um, because the 0.42 um
* bin leaks five times more at that length. The pfets are 0.25 um long
* for the same reason as the buffers.
Xset    held_n set    vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xrst    held   reset  vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xhold_p held   held_n vdd  vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xhold_n held   held_n vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* On a read of 0, held_n rises through Xkeep_p one stage after reset, so
* it is twice as wide to bring both dout edges within 50 ps.
Xkeep_p held_n held   vdd  vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xkeep_n held_n held   vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* output driver
* nfet at L = 0.25 um, off for a stored 1 through standby
Xout_p  dout   held_n vdd  vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xout_n  dout   held_n vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

.ends bsram_sense_amp
