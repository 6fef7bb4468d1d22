* ----------------------------------------------------------------------
* bsram_dummy_driver.sp   NAND2 and driver for the dummy row
* ----------------------------------------------------------------------

.subckt bsram_dummy_driver pa pb wl vdd vss

* select
* The wordline driver's select at 0.42 of its width, the least that a
* pfet may be drawn, so that wl_n keeps the real row's edge into a driver
* of the same scale. The pfets see no drain-source voltage in standby.
Xsel_pa wl_n pa vdd    vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xsel_pb wl_n pb vdd    vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xsel_na wl_n pa sel_m  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414 nrs=0.414 sa=0 sb=0 sd=0
Xsel_nb sel_m pb vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414 nrs=0.414 sa=0 sb=0 sd=0

* driver
* The nfet at 0.21 of the wordline driver's empties a quarter row, so
* wl_far falls just after a real wordline in writes, where it alone holds
* precharge off. In reads it can fall a few ps early, but sae holds
* precharge off there. The pfet only raises wl_far and keeps 0.42 of the
* wordline driver's, and it sits off in standby, hence L = 0.25 um.
Xdrv_p wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0.2458 nrs=0.2458 sa=0 sb=0 sd=0
Xdrv_n wl wl_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_dummy_driver
