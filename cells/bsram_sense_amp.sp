* ----------------------------------------------------------------------
* bsram_sense_amp.sp   latch-type voltage sense amplifier, output latch
* ----------------------------------------------------------------------

.subckt bsram_sense_amp bl blb sae dout vdd vss

* bitline isolation
* opens as sae rises, so the latch never discharges a bitline
Xiso_t  bl  sae true vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xiso_c  blb sae comp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* cross-coupled latch
* W x L = 1 um2 on the input pair keeps 3 sigma offset near 20 mV
Xlat_pt true comp vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xlat_pc comp true vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xlat_nt true comp tail vss sky130_fd_pr__nfet_01v8 L=0.5  W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xlat_nc comp true tail vss sky130_fd_pr__nfet_01v8 L=0.5  W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* tail at L = 0.25 um, because it closes the bitline leakage path in standby
Xtail   tail sae  vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

* set-reset output latch
* both inputs rest high through precharge, so the latch holds dout
* pfets of 1 um leak a sixth of the 0.42 um bin's GIDL when held off
Xset_p1 held comp   vdd  vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xset_p2 held held_n vdd  vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xset_n1 held comp   set_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xset_n2 set_mid held_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xrst_p1 held_n true vdd  vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xrst_p2 held_n held vdd  vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xrst_n1 held_n true rst_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xrst_n2 rst_mid held vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* output driver
* nfet at L = 0.25 um, off for a stored 1 through standby
Xout_p  dout held_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xout_n  dout held_n vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0

.ends bsram_sense_amp
