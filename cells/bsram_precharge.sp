* ----------------------------------------------------------------------
* bsram_precharge.sp   bitline precharge and equalisation
* ----------------------------------------------------------------------

.subckt bsram_precharge bl blb pre_n vdd

* precharge pair
* On through standby, so L = 0.15 um costs no leakage. 0.6 um wide,
* because 0.84 um loaded pre_n with 0.03 pJ more of every read.
Xpre_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0
Xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0

* equaliser
Xeq      bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_precharge
