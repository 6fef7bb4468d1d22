* ----------------------------------------------------------------------
* netlist_views.spice   reduced extracted views for the netlister tests
* ----------------------------------------------------------------------

.subckt bsram_hd_dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0567 pd=1.36 ps=0.69
X1 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.0864 pd=1.8 ps=0.91
X2 Q a_27_47# VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0594 as=0.066 pd=0.69 ps=0.745
C0 a_27_47# VNB 0.39f
C1 Q VPWR 0.1f
.ends bsram_hd_dfxtp_1

.subckt bsram_hd_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
C0 Y VNB 0.07f
.ends bsram_hd_inv_1
