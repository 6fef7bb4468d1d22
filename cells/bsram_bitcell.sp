* ----------------------------------------------------------------------
* bsram_bitcell.sp   long-channel 6T cell on a virtual ground
* ----------------------------------------------------------------------

.subckt bsram_bitcell bl blb wl vdd vgnd vss

* pull-ups
* L = 1 um has the best worst-corner standby SNM, 282 mV against 202 mV
* for 0.5 um (fs_hot) and 275 mV for 2 um (sf_cold), and leaks 0.5 pA/um
* at fs_hot against 5.8 pA/um at 0.25 um
Xpu_q  q  qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpu_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* pull-downs
* cell ratio 8 against the access devices, for read stability at sf_cold
Xpd_q  q  qb vgnd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
Xpd_qb qb q  vgnd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0

* access devices
* L = 1 um slows a 16-cell bitline of about 15 fF to about 1.5 V/ns at
* tt. At 0.25 um it swung several volts per ns, faster than the replica
* and sae driver can follow, so the split at sae ran past 1 V.
Xax_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xax_qb blb wl qb vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_bitcell
