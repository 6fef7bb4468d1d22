* ----------------------------------------------------------------------
* bsram_wordline_driver.sp   NAND2 and wordline driver
* ----------------------------------------------------------------------

.subckt bsram_wordline_driver pa pb wl vdd vss

* select
* The pfets hold wl_n high with no drain-source voltage in standby, so
* they take L = 0.15 um for a fast close of the wordline after sae. The
* select is sized to its driver's 1.0 um2 of gate, which keeps the edges
* of wl_n at less load on the predecode lines.
Xsel_pa wl_n pa vdd    vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0
Xsel_pb wl_n pb vdd    vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0
Xsel_na wl_n pa sel_m  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xsel_nb sel_m pb vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* driver
* The pfet sits off in standby, hence L = 0.25 um, and 2.8 um moves about
* 40 fF of wordline as 4 um did at 0.35 um, on half the gate area. The
* nfet (2 um) empties it within about 0.1 ns.
Xdrv_p wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 sa=0 sb=0 sd=0
Xdrv_n wl wl_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.ends bsram_wordline_driver
