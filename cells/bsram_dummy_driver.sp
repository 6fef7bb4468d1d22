* ----------------------------------------------------------------------
* bsram_dummy_driver.sp   decode and driver for the dummy row
* ----------------------------------------------------------------------

.subckt bsram_dummy_driver wl_en awake_far select wl vdd vss

* predecode
* One output of bsram_predecoder, device for device, with its address
* inputs held at vdd. The other three outputs would only load wl_en and
* awake_far.
Xs_p1 s vdd       vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0
Xs_p2 s vdd       vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0
Xs_p3 s wl_en     vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0
Xs_p4 s awake_far vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0
Xs_n1 s    wl_en     s_m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xs_n2 s_m1 awake_far s_m2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xs_n3 s_m2 vdd       s_m3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xs_n4 s_m3 vdd       vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xout_p select s vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
Xout_n select s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* select
* The least width that a pfet may be drawn, at L = 0.25 um so that wl_n
* keeps the real row's edge into a driver of about a third of the load.
* The pfets see no drain-source voltage in standby.
Xsel_pa wl_n select vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
Xsel_pb wl_n select vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
Xsel_na wl_n select sel_m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414 nrs=0.414 sa=0 sb=0 sd=0
Xsel_nb sel_m select vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414 nrs=0.414 sa=0 sb=0 sd=0

* driver
* The nfet at 0.21 of the wordline driver's empties a quarter row, so
* wl_far falls about 100 to 230 ps after a real wordline at half the
* supply, in writes, where it alone holds precharge off, and in reads.
* The pfet only raises wl_far and keeps 0.42 of the wordline driver's,
* and it sits off in standby, hence L = 0.25 um.
Xdrv_p wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1.18 nf=1 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 nrd=0.2458 nrs=0.2458 sa=0 sb=0 sd=0
Xdrv_n wl wl_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_dummy_driver
