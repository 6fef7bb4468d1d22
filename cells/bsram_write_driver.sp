* ----------------------------------------------------------------------
* bsram_write_driver.sp   cross-coupled bitline write driver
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

* write enable inversion
* Two L = 0.5 um nfets in series hold the off side's standby leakage to
* 3.4 pA at ff_hot (25.5 pA for one L = 0.15 um device, 4.7 pA for two of
* L = 1 um) and still pull write_en_n down 0.16 ns after write_en at
* ss_cold. The pfet is on in standby, so it is of minimum size.
Xen_inv_p  write_en_n write_en vdd      vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xen_inv_n1 write_en_n write_en en_stack vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xen_inv_n2 en_stack write_en vss      vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* cross-coupled restore
* The enable pfet cuts the rail in reads and standby. With both bitlines
* precharged the rail floats up to vdd, so no device here sees a full Vds
* in standby. Minimum sizes hold the high bitline at 1.59 V through a
* write at fs_hot and add the least bitline load.
Xres_en  restore write_en_n vdd     vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xres_bl  bl      blb        restore vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xres_blb blb     bl         restore vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_write_driver
