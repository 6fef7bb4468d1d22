* ----------------------------------------------------------------------
* bsram_footer.sp   column sleep transistor under the cells
* ----------------------------------------------------------------------

.subckt bsram_footer vgnd awake vss

* Two 2 um fingers hold vgnd at 26 mV under one cell's read current at
* ff_hot, where one finger gives 51 mV. Standby hold SNM does not set the
* width, since the smallest device still holds 247 mV at sf_cold.
Xsleep vgnd awake vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.ends bsram_footer
