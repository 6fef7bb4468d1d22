* ----------------------------------------------------------------------
* bsram_replica_cell.sp   bit cell held at 0 for the replica bitline
* ----------------------------------------------------------------------

.subckt bsram_replica_cell rbl rblb dwl vdd vss

* The devices and sizes of bsram_bitcell. The q-side pull-down has its
* gate on vdd, so the cell always reads 0 onto rbl with the read current
* of a real cell, and its pull-downs sit on vss because the replica has
* no footer.
Xpu_q  q  qb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpu_qb qb q   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpd_q  q  vdd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
Xpd_qb qb q   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
Xax_q  rbl  dwl q  vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xax_qb rblb dwl qb vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.ends bsram_replica_cell
