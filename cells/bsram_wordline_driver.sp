* ----------------------------------------------------------------------
* bsram_wordline_driver.sp   NAND2 and wordline driver
* ----------------------------------------------------------------------

.subckt bsram_wordline_driver pa pb wl vdd vss

* select
Xsel_pa wl_n pa vdd    vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xsel_pb wl_n pb vdd    vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xsel_na wl_n pa sel_m  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
Xsel_nb sel_m pb vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0

* driver
* sits off in standby, hence L = 0.35 um; 4 um moves about 40 fF of wordline
Xdrv_p wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xdrv_n wl wl_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.ends bsram_wordline_driver
