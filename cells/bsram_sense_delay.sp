* ----------------------------------------------------------------------
* bsram_sense_delay.sp   sae from the replica bitline, in reads
* ----------------------------------------------------------------------

.subckt bsram_sense_delay sense rbl sae vdd vss

* replica detector
* Two replica cells empty rbl in about 0.4 ns, so sae follows the
* replica wordline by this detector, the gate and the driver. The pfet
* sits off under a full supply in standby, hence L = 0.35 um.
Xdet_p rbl_low rbl vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
Xdet_n rbl_low rbl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* read gate
* sae_n = !(sense & rbl_low), so a write never fires sae
Xgate_p1 sae_n sense   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xgate_p2 sae_n rbl_low vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xgate_n1 sae_n rbl_low gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xgate_n2 gate_mid sense vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* sae driver
* Into about 160 fF of tails, latch precharge gates and wire. The pfet
* sits off in standby, so it takes L = 0.25 um. Its width sets the split
* at sae: at sf_cold 8 um gave a smallest split of 103 mV and 9 um
* 84 mV, and 6 um cost 0.05 pJ more of a read in bitline swing.
Xdrv_p sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
Xdrv_n sae sae_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

.ends bsram_sense_delay
