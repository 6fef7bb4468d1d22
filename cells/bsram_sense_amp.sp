* ----------------------------------------------------------------------
* bsram_sense_amp.sp   latch-type sense amplifier with output latch
* ----------------------------------------------------------------------

.subckt bsram_sense_amp bl blb sae dout vdd vss

* latch precharge
* The bitlines reach only the input gates, and both latch outputs sit at
* vdd while sae is low, so a write or an early read never reaches dout.
* Both pfets are on in standby and refer no offset, so they stay at the
* least size. x_t and x_c have no precharge of their own. They rise
* through the n latch to about a threshold below vdd, and the charge
* that a precharge to vdd put into them and into the tail on every read
* is saved.
Xpre_t  out_t  sae    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xpre_c  out_c  sae    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* cross-coupled latch
* The n pair refers 0.6 of its threshold mismatch to the input, so each
* device is 1.5 um2. The p pair refers under 0.05 and stays small.
Xlat_pt out_t  out_c  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xlat_pc out_c  out_t  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xlat_nt out_t  out_c  x_t  vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
Xlat_nc out_c  out_t  x_c  vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

* input pair
* 2 um2 a device, the least area that keeps the 3 sigma offset under
* 20 mV with the n latch (17.4 mV at sf_cold against 14.8 mV at 3 um2).
* Its channel charge sets the decision energy and the kickback, both
* 13 to 22% lower than at 3 um2. L stays at 0.5 um, because at 0.75 um
* the decision takes 1.5 ns at ss_cold.
Xin_t   x_t    bl     tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xin_c   x_c    blb    tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* tail
* At L = 0.25 um, because it sits off under a full supply in standby.
* A 1 um tail took 0.1 pJ off the read's sae line, but with it, as with a
* p latch at L = 0.15 um, the slice's standby operating point at ss_cold
* no longer converged.
Xtail   tail   sae    vss  vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* set buffer
* The pfet sits off under a full supply in standby, so it is 1 um wide at
* L = 0.25 um. The 0.42 um bin leaks about ten times more by GIDL. The
* nfet is on in standby and only returns set to 0 after sae falls, so it
* is of the least size.
Xbuf_tp  set    out_t  vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xbuf_tn  set    out_t  vss    vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* output latch
* held_n is pulled low by Xset through the buffer and high by Xrst
* straight from out_c. The pfet takes the falling out_c without a buffer,
* so that the two dout edges arrive together.
* Each keeper path is cut by the device that its own write turns on, so
* nothing fights. Xrst and Xkeep_nc load out_c as Xbuf_tp and Xbuf_tn
* load out_t. Xkeep_nc sits next to vss so that its channel, and with it
* its gate load, does not depend on the data held.
* Xset and Xkeep_nf are 0.84 um wide, the least that takes the two straps
* of their shared diffusion. Both sit off under a full supply in standby
* with dout at 0. Xset is at L = 0.18 um, the bin that leaks least there,
* and Xkeep_nf at 0.25 um like Xkeep_pf, because their shared gate column
* notches the poly with unequal lengths. Xkeep_pc and Xkeep_nc are on in
* standby, since set is low and out_c high there, and are of the least
* size. The pfets that can sit off with a full supply stay 1/0.25 um.
Xset     held_n set    vss    vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xrst     held_n out_c  vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xkeep_pf keep_p held   vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xkeep_pc held_n set    keep_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
Xkeep_nf held_n held   keep_n vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
Xkeep_nc keep_n out_c  vss    vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* held inverter
* Both devices can sit off under a full supply in standby, hence 1/0.25 um.
* The nfet stays at that size although held only drives the keepers,
* because the 0.42 um bin leaks 214 fA at L = 0.25 um and a shorter gate
* leaves a li sliver beside the dout driver's contact.
Xhold_p  held   held_n vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xhold_n  held   held_n vss    vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* output driver
* 10 fF and a kit inverter; L = 0.25 um for standby like the latch
Xout_p   dout   held_n vdd    vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xout_n   dout   held_n vss    vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.414 nrs=0.414 sa=0 sb=0 sd=0

.ends bsram_sense_amp
