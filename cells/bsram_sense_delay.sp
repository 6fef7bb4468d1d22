* ----------------------------------------------------------------------
* bsram_sense_delay.sp   inverter chain from sense to sae
* ----------------------------------------------------------------------

.subckt bsram_sense_delay in sae vdd vss

* long-channel delay stages
* L = 0.5 um stretches each stage to track the bitline split
Xd1_p d1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5  W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xd1_n d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xd2_p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5  W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xd2_n d2 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xd3_p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5  W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xd3_n d3 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xd4_p d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5  W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xd4_n d4 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* sae driver
* tapered by 3 into about 0.1 pF of tails, isolation gates and wire
Xd5_p d5  d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Xd5_n d5  d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xd6_p sae d5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
Xd6_n sae d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

.ends bsram_sense_delay
