* ----------------------------------------------------------------------
* bsram_precharge.sp   bitline precharge and equalisation
* ----------------------------------------------------------------------

.subckt bsram_precharge bl blb pre_n vdd

* precharge pair
* on through standby, so L = 0.15 um costs no leakage
Xpre_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* equaliser
Xeq      bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_precharge
