* ----------------------------------------------------------------------
* bsram_write_driver.sp   pull-down bitline write driver
* ----------------------------------------------------------------------

.subckt bsram_write_driver bl blb din write_en vdd vss

* data inversion
* one pfet sits off at full Vds in standby, hence L = 0.35 um and a 0.84 um bin
Xinv_p  din_n din      vdd   vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xinv_n  din_n din      vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* pull-down stacks
* the stacks discharge a loaded bitline well inside half a pulse at fs_hot
* enables at L = 0.25 um, since they hold off a precharged bitline in standby
Xen_bl  bl    write_en sink_bl  vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
Xdat_bl sink_bl din_n  vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xen_blb blb   write_en sink_blb vss sky130_fd_pr__nfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
Xdat_blb sink_blb din  vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* The driver has no cross-coupled restore pair. Such a pair also acted in
* reads and drew supply charge there, and a series pfet to confine it to
* writes needed an enable inverter that added standby leakage. At fs_hot
* a cell flips in the first eighth of the wordline pulse without it.

.ends bsram_write_driver
