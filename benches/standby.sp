bausteinsram standby leakage of one column slice
* ----------------------------------------------------------------------
* standby.sp   standby core leakage of one column slice
* ----------------------------------------------------------------------

.include ../cells/bsram_column.sp

.option gmin=1e-18

* Gear integration, because trapezoidal steps of milliseconds ring
* undamped on the supply currents (several uA alternating each step).
.option method=gear

* ---- supplies --------------------------------------------------------
* Each slice has its own source, and the fixture cells another, so the
* buffers' leakage never reaches a core figure.
Vdd      vdd   0 PWL(0 0 50n {vdd})
Vdd2     vdd2  0 PWL(0 0 50n {vdd})
Vdd3     vdd3  0 PWL(0 0 50n {vdd})
Vdd4     vdd4  0 PWL(0 0 50n {vdd})
Vfixture vfix  0 PWL(0 0 50n {vdd})

* ---- stimulus --------------------------------------------------------
* Power up with precharge on and the footer on, write the checkerboard
* one row a slot (din = row parity), read row 1 to set the output
* latch, then enter standby at 600 ns and hold it. Row 1 is read
* because the latch leaks more with dout high (12% of the slice at
* ff_hot). The first pair of slices ends the writes with din at 0, the
* second keeps the 1 of row 15, since the data latches hold either
* through standby.
Vawake    awake_in    0 PWL(0 0 50n {vdd} 600n {vdd} 600.2n 0)
Vpre      pre_n_in    0 PWL(0 0 200n 0 200.2n {vdd} 540n {vdd} 540.2n 0
+                           560n 0 560.2n {vdd} 585n {vdd} 585.2n 0)
Vwrite    write_en_in 0 PWL(0 0 205n 0 205.2n {vdd} 535n {vdd} 535.2n 0)
Vsae      sae_in      0 PWL(0 0 570n 0 570.2n {vdd} 580n {vdd} 580.2n 0)
Vdin      din_in      0 PWL(0 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0
+                           270n 0 270.2n {vdd} 290n {vdd} 290.2n 0
+                           310n 0 310.2n {vdd} 330n {vdd} 330.2n 0
+                           350n 0 350.2n {vdd} 370n {vdd} 370.2n 0
+                           390n 0 390.2n {vdd} 410n {vdd} 410.2n 0
+                           430n 0 430.2n {vdd} 450n {vdd} 450.2n 0
+                           470n 0 470.2n {vdd} 490n {vdd} 490.2n 0
+                           510n 0 510.2n {vdd} 530n {vdd} 530.2n 0)
Vdin_one  din_one_in  0 PWL(0 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0
+                           270n 0 270.2n {vdd} 290n {vdd} 290.2n 0
+                           310n 0 310.2n {vdd} 330n {vdd} 330.2n 0
+                           350n 0 350.2n {vdd} 370n {vdd} 370.2n 0
+                           390n 0 390.2n {vdd} 410n {vdd} 410.2n 0
+                           430n 0 430.2n {vdd} 450n {vdd} 450.2n 0
+                           470n 0 470.2n {vdd} 490n {vdd} 490.2n 0
+                           510n 0 510.2n {vdd})

Vwl0      wl0_in      0 PWL(0 0 215n 0 215.2n {vdd} 225n {vdd} 225.2n 0)
Vwl1      wl1_in      0 PWL(0 0 235n 0 235.2n {vdd} 245n {vdd} 245.2n 0
+                           562n 0 562.2n {vdd} 572n {vdd} 572.2n 0)
Vwl2      wl2_in      0 PWL(0 0 255n 0 255.2n {vdd} 265n {vdd} 265.2n 0)
Vwl3      wl3_in      0 PWL(0 0 275n 0 275.2n {vdd} 285n {vdd} 285.2n 0)
Vwl4      wl4_in      0 PWL(0 0 295n 0 295.2n {vdd} 305n {vdd} 305.2n 0)
Vwl5      wl5_in      0 PWL(0 0 315n 0 315.2n {vdd} 325n {vdd} 325.2n 0)
Vwl6      wl6_in      0 PWL(0 0 335n 0 335.2n {vdd} 345n {vdd} 345.2n 0)
Vwl7      wl7_in      0 PWL(0 0 355n 0 355.2n {vdd} 365n {vdd} 365.2n 0)
Vwl8      wl8_in      0 PWL(0 0 375n 0 375.2n {vdd} 385n {vdd} 385.2n 0)
Vwl9      wl9_in      0 PWL(0 0 395n 0 395.2n {vdd} 405n {vdd} 405.2n 0)
Vwl10     wl10_in     0 PWL(0 0 415n 0 415.2n {vdd} 425n {vdd} 425.2n 0)
Vwl11     wl11_in     0 PWL(0 0 435n 0 435.2n {vdd} 445n {vdd} 445.2n 0)
Vwl12     wl12_in     0 PWL(0 0 455n 0 455.2n {vdd} 465n {vdd} 465.2n 0)
Vwl13     wl13_in     0 PWL(0 0 475n 0 475.2n {vdd} 485n {vdd} 485.2n 0)
Vwl14     wl14_in     0 PWL(0 0 495n 0 495.2n {vdd} 505n {vdd} 505.2n 0)
Vwl15     wl15_in     0 PWL(0 0 515n 0 515.2n {vdd} 525n {vdd} 525.2n 0)

* ---- input buffers ---------------------------------------------------
Xbuf_awake    awake_in    0 0 vfix vfix awake    sky130_fd_sc_hd__buf_2
Xbuf_pre      pre_n_in    0 0 vfix vfix pre_n    sky130_fd_sc_hd__buf_2
Xbuf_write    write_en_in 0 0 vfix vfix write_en sky130_fd_sc_hd__buf_2
Xbuf_sae      sae_in      0 0 vfix vfix sae      sky130_fd_sc_hd__buf_2
Xbuf_din      din_in      0 0 vfix vfix din      sky130_fd_sc_hd__buf_2
Xbuf_din_one  din_one_in  0 0 vfix vfix din_one  sky130_fd_sc_hd__buf_2
Xbuf_wl0      wl0_in      0 0 vfix vfix wl0      sky130_fd_sc_hd__buf_2
Xbuf_wl1      wl1_in      0 0 vfix vfix wl1      sky130_fd_sc_hd__buf_2
Xbuf_wl2      wl2_in      0 0 vfix vfix wl2      sky130_fd_sc_hd__buf_2
Xbuf_wl3      wl3_in      0 0 vfix vfix wl3      sky130_fd_sc_hd__buf_2
Xbuf_wl4      wl4_in      0 0 vfix vfix wl4      sky130_fd_sc_hd__buf_2
Xbuf_wl5      wl5_in      0 0 vfix vfix wl5      sky130_fd_sc_hd__buf_2
Xbuf_wl6      wl6_in      0 0 vfix vfix wl6      sky130_fd_sc_hd__buf_2
Xbuf_wl7      wl7_in      0 0 vfix vfix wl7      sky130_fd_sc_hd__buf_2
Xbuf_wl8      wl8_in      0 0 vfix vfix wl8      sky130_fd_sc_hd__buf_2
Xbuf_wl9      wl9_in      0 0 vfix vfix wl9      sky130_fd_sc_hd__buf_2
Xbuf_wl10     wl10_in     0 0 vfix vfix wl10     sky130_fd_sc_hd__buf_2
Xbuf_wl11     wl11_in     0 0 vfix vfix wl11     sky130_fd_sc_hd__buf_2
Xbuf_wl12     wl12_in     0 0 vfix vfix wl12     sky130_fd_sc_hd__buf_2
Xbuf_wl13     wl13_in     0 0 vfix vfix wl13     sky130_fd_sc_hd__buf_2
Xbuf_wl14     wl14_in     0 0 vfix vfix wl14     sky130_fd_sc_hd__buf_2
Xbuf_wl15     wl15_in     0 0 vfix vfix wl15     sky130_fd_sc_hd__buf_2

* ---- footered slice --------------------------------------------------
Xdut  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pre_n sae din write_en awake dout vdd 0 bsram_column

Cdout    dout  0 10f
Xload    dout  0 0 vfix vfix dout_n sky130_fd_sc_hd__inv_1

* ---- reference slice, virtual ground tied to vss ---------------------
Xdut2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pre_n sae din write_en awake dout2 vdd2 0 bsram_column
Vtie     xdut2.vgnd 0 0

Cdout2   dout2 0 10f
Xload2   dout2 0 0 vfix vfix dout2_n sky130_fd_sc_hd__inv_1

* ---- the same pair with din latched at 1 ----------------------------
Xdut3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pre_n sae din_one write_en awake dout3 vdd3 0 bsram_column

Cdout3   dout3 0 10f
Xload3   dout3 0 0 vfix vfix dout3_n sky130_fd_sc_hd__inv_1

Xdut4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+     pre_n sae din_one write_en awake dout4 vdd4 0 bsram_column
Vtie4    xdut4.vgnd 0 0

Cdout4   dout4 0 10f
Xload4   dout4 0 0 vfix vfix dout4_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(Vdd) i(Vdd2) i(Vdd3) i(Vdd4) i(Vfixture) v(vdd) v(xdut.vgnd) v(xdut3.vgnd)
+    v(dout) v(dout2) v(dout3) v(dout4)
+    v(xdut.xsense.held) v(xdut.xsense.held_n)
+    v(xdut2.xsense.held) v(xdut2.xsense.held_n)
+    v(xdut3.xsense.held) v(xdut3.xsense.held_n)
+    v(xdut4.xsense.held) v(xdut4.xsense.held_n)
+    v(xdut.xcell0.q)   v(xdut.xcell0.qb)   v(xdut.xcell1.q)   v(xdut.xcell1.qb)
+    v(xdut.xcell2.q)   v(xdut.xcell2.qb)   v(xdut.xcell3.q)   v(xdut.xcell3.qb)
+    v(xdut.xcell4.q)   v(xdut.xcell4.qb)   v(xdut.xcell5.q)   v(xdut.xcell5.qb)
+    v(xdut.xcell6.q)   v(xdut.xcell6.qb)   v(xdut.xcell7.q)   v(xdut.xcell7.qb)
+    v(xdut.xcell8.q)   v(xdut.xcell8.qb)   v(xdut.xcell9.q)   v(xdut.xcell9.qb)
+    v(xdut.xcell10.q)  v(xdut.xcell10.qb)  v(xdut.xcell11.q)  v(xdut.xcell11.qb)
+    v(xdut.xcell12.q)  v(xdut.xcell12.qb)  v(xdut.xcell13.q)  v(xdut.xcell13.qb)
+    v(xdut.xcell14.q)  v(xdut.xcell14.qb)  v(xdut.xcell15.q)  v(xdut.xcell15.qb)
+    v(xdut2.xcell0.q)  v(xdut2.xcell0.qb)  v(xdut2.xcell1.q)  v(xdut2.xcell1.qb)
+    v(xdut2.xcell2.q)  v(xdut2.xcell2.qb)  v(xdut2.xcell3.q)  v(xdut2.xcell3.qb)
+    v(xdut2.xcell4.q)  v(xdut2.xcell4.qb)  v(xdut2.xcell5.q)  v(xdut2.xcell5.qb)
+    v(xdut2.xcell6.q)  v(xdut2.xcell6.qb)  v(xdut2.xcell7.q)  v(xdut2.xcell7.qb)
+    v(xdut2.xcell8.q)  v(xdut2.xcell8.qb)  v(xdut2.xcell9.q)  v(xdut2.xcell9.qb)
+    v(xdut2.xcell10.q) v(xdut2.xcell10.qb) v(xdut2.xcell11.q) v(xdut2.xcell11.qb)
+    v(xdut2.xcell12.q) v(xdut2.xcell12.qb) v(xdut2.xcell13.q) v(xdut2.xcell13.qb)
+    v(xdut2.xcell14.q) v(xdut2.xcell14.qb) v(xdut2.xcell15.q) v(xdut2.xcell15.qb)
+    v(xdut3.xcell0.q)  v(xdut3.xcell0.qb)  v(xdut3.xcell1.q)  v(xdut3.xcell1.qb)
+    v(xdut3.xcell2.q)  v(xdut3.xcell2.qb)  v(xdut3.xcell3.q)  v(xdut3.xcell3.qb)
+    v(xdut3.xcell4.q)  v(xdut3.xcell4.qb)  v(xdut3.xcell5.q)  v(xdut3.xcell5.qb)
+    v(xdut3.xcell6.q)  v(xdut3.xcell6.qb)  v(xdut3.xcell7.q)  v(xdut3.xcell7.qb)
+    v(xdut3.xcell8.q)  v(xdut3.xcell8.qb)  v(xdut3.xcell9.q)  v(xdut3.xcell9.qb)
+    v(xdut3.xcell10.q) v(xdut3.xcell10.qb) v(xdut3.xcell11.q) v(xdut3.xcell11.qb)
+    v(xdut3.xcell12.q) v(xdut3.xcell12.qb) v(xdut3.xcell13.q) v(xdut3.xcell13.qb)
+    v(xdut3.xcell14.q) v(xdut3.xcell14.qb) v(xdut3.xcell15.q) v(xdut3.xcell15.qb)
+    v(xdut4.xcell0.q)  v(xdut4.xcell0.qb)  v(xdut4.xcell1.q)  v(xdut4.xcell1.qb)
+    v(xdut4.xcell2.q)  v(xdut4.xcell2.qb)  v(xdut4.xcell3.q)  v(xdut4.xcell3.qb)
+    v(xdut4.xcell4.q)  v(xdut4.xcell4.qb)  v(xdut4.xcell5.q)  v(xdut4.xcell5.qb)
+    v(xdut4.xcell6.q)  v(xdut4.xcell6.qb)  v(xdut4.xcell7.q)  v(xdut4.xcell7.qb)
+    v(xdut4.xcell8.q)  v(xdut4.xcell8.qb)  v(xdut4.xcell9.q)  v(xdut4.xcell9.qb)
+    v(xdut4.xcell10.q) v(xdut4.xcell10.qb) v(xdut4.xcell11.q) v(xdut4.xcell11.qb)
+    v(xdut4.xcell12.q) v(xdut4.xcell12.qb) v(xdut4.xcell13.q) v(xdut4.xcell13.qb)
+    v(xdut4.xcell14.q) v(xdut4.xcell14.qb) v(xdut4.xcell15.q) v(xdut4.xcell15.qb)

* ---- standby hold ----------------------------------------------------
* The virtual ground charges by leakage alone and still creeps at -40 C
* after a few seconds, so standby is held for 10 s. The 50 ms step limit
* lets the solver stride once the access phase is over.
tran 0.1n 10 0 50m

let final = length(time) - 1
let half = 0.5 * v(vdd)[final]
let cell_half = 0.5 * (v(vdd) - v(xdut.vgnd))
let cell_half3 = 0.5 * (v(vdd) - v(xdut3.vgnd))

meas tran core_half   find i(Vdd)      at=5
meas tran core_end    find i(Vdd)      at=10
meas tran bare_end    find i(Vdd2)     at=10
meas tran one_half    find i(Vdd3)     at=5
meas tran one_end     find i(Vdd3)     at=10
meas tran bare_one_end find i(Vdd4)    at=10
meas tran fixture_end find i(Vfixture) at=10
meas tran vgnd_end    find v(xdut.vgnd) at=10
meas tran vgnd_one_end find v(xdut3.vgnd) at=10

* ---- stored data -----------------------------------------------------
* Even rows hold q = 0, odd rows q = 1. A cell counts as lost when its
* split in the written direction is under half of its own supply. The
* footered cells sit between vdd and vgnd, which at ss 1.98 V -40 C
* settles above 1 V with every cell still holding.
let wrong = (v(xdut.xcell0.qb)   - v(xdut.xcell0.q)    lt cell_half)
+           + (v(xdut.xcell1.q)    - v(xdut.xcell1.qb)   lt cell_half)
+           + (v(xdut.xcell2.qb)   - v(xdut.xcell2.q)    lt cell_half)
+           + (v(xdut.xcell3.q)    - v(xdut.xcell3.qb)   lt cell_half)
+           + (v(xdut.xcell4.qb)   - v(xdut.xcell4.q)    lt cell_half)
+           + (v(xdut.xcell5.q)    - v(xdut.xcell5.qb)   lt cell_half)
+           + (v(xdut.xcell6.qb)   - v(xdut.xcell6.q)    lt cell_half)
+           + (v(xdut.xcell7.q)    - v(xdut.xcell7.qb)   lt cell_half)
+           + (v(xdut.xcell8.qb)   - v(xdut.xcell8.q)    lt cell_half)
+           + (v(xdut.xcell9.q)    - v(xdut.xcell9.qb)   lt cell_half)
+           + (v(xdut.xcell10.qb)  - v(xdut.xcell10.q)   lt cell_half)
+           + (v(xdut.xcell11.q)   - v(xdut.xcell11.qb)  lt cell_half)
+           + (v(xdut.xcell12.qb)  - v(xdut.xcell12.q)   lt cell_half)
+           + (v(xdut.xcell13.q)   - v(xdut.xcell13.qb)  lt cell_half)
+           + (v(xdut.xcell14.qb)  - v(xdut.xcell14.q)   lt cell_half)
+           + (v(xdut.xcell15.q)   - v(xdut.xcell15.qb)  lt cell_half)
let wrong2 = (v(xdut2.xcell0.qb)   - v(xdut2.xcell0.q)    lt half)
+            + (v(xdut2.xcell1.q)    - v(xdut2.xcell1.qb)   lt half)
+            + (v(xdut2.xcell2.qb)   - v(xdut2.xcell2.q)    lt half)
+            + (v(xdut2.xcell3.q)    - v(xdut2.xcell3.qb)   lt half)
+            + (v(xdut2.xcell4.qb)   - v(xdut2.xcell4.q)    lt half)
+            + (v(xdut2.xcell5.q)    - v(xdut2.xcell5.qb)   lt half)
+            + (v(xdut2.xcell6.qb)   - v(xdut2.xcell6.q)    lt half)
+            + (v(xdut2.xcell7.q)    - v(xdut2.xcell7.qb)   lt half)
+            + (v(xdut2.xcell8.qb)   - v(xdut2.xcell8.q)    lt half)
+            + (v(xdut2.xcell9.q)    - v(xdut2.xcell9.qb)   lt half)
+            + (v(xdut2.xcell10.qb)  - v(xdut2.xcell10.q)   lt half)
+            + (v(xdut2.xcell11.q)   - v(xdut2.xcell11.qb)  lt half)
+            + (v(xdut2.xcell12.qb)  - v(xdut2.xcell12.q)   lt half)
+            + (v(xdut2.xcell13.q)   - v(xdut2.xcell13.qb)  lt half)
+            + (v(xdut2.xcell14.qb)  - v(xdut2.xcell14.q)   lt half)
+            + (v(xdut2.xcell15.q)   - v(xdut2.xcell15.qb)  lt half)
let wrong3 = (v(xdut3.xcell0.qb)   - v(xdut3.xcell0.q)    lt cell_half3)
+            + (v(xdut3.xcell1.q)    - v(xdut3.xcell1.qb)   lt cell_half3)
+            + (v(xdut3.xcell2.qb)   - v(xdut3.xcell2.q)    lt cell_half3)
+            + (v(xdut3.xcell3.q)    - v(xdut3.xcell3.qb)   lt cell_half3)
+            + (v(xdut3.xcell4.qb)   - v(xdut3.xcell4.q)    lt cell_half3)
+            + (v(xdut3.xcell5.q)    - v(xdut3.xcell5.qb)   lt cell_half3)
+            + (v(xdut3.xcell6.qb)   - v(xdut3.xcell6.q)    lt cell_half3)
+            + (v(xdut3.xcell7.q)    - v(xdut3.xcell7.qb)   lt cell_half3)
+            + (v(xdut3.xcell8.qb)   - v(xdut3.xcell8.q)    lt cell_half3)
+            + (v(xdut3.xcell9.q)    - v(xdut3.xcell9.qb)   lt cell_half3)
+            + (v(xdut3.xcell10.qb)  - v(xdut3.xcell10.q)   lt cell_half3)
+            + (v(xdut3.xcell11.q)   - v(xdut3.xcell11.qb)  lt cell_half3)
+            + (v(xdut3.xcell12.qb)  - v(xdut3.xcell12.q)   lt cell_half3)
+            + (v(xdut3.xcell13.q)   - v(xdut3.xcell13.qb)  lt cell_half3)
+            + (v(xdut3.xcell14.qb)  - v(xdut3.xcell14.q)   lt cell_half3)
+            + (v(xdut3.xcell15.q)   - v(xdut3.xcell15.qb)  lt cell_half3)
let wrong4 = (v(xdut4.xcell0.qb)   - v(xdut4.xcell0.q)    lt half)
+            + (v(xdut4.xcell1.q)    - v(xdut4.xcell1.qb)   lt half)
+            + (v(xdut4.xcell2.qb)   - v(xdut4.xcell2.q)    lt half)
+            + (v(xdut4.xcell3.q)    - v(xdut4.xcell3.qb)   lt half)
+            + (v(xdut4.xcell4.qb)   - v(xdut4.xcell4.q)    lt half)
+            + (v(xdut4.xcell5.q)    - v(xdut4.xcell5.qb)   lt half)
+            + (v(xdut4.xcell6.qb)   - v(xdut4.xcell6.q)    lt half)
+            + (v(xdut4.xcell7.q)    - v(xdut4.xcell7.qb)   lt half)
+            + (v(xdut4.xcell8.qb)   - v(xdut4.xcell8.q)    lt half)
+            + (v(xdut4.xcell9.q)    - v(xdut4.xcell9.qb)   lt half)
+            + (v(xdut4.xcell10.qb)  - v(xdut4.xcell10.q)   lt half)
+            + (v(xdut4.xcell11.q)   - v(xdut4.xcell11.qb)  lt half)
+            + (v(xdut4.xcell12.qb)  - v(xdut4.xcell12.q)   lt half)
+            + (v(xdut4.xcell13.q)   - v(xdut4.xcell13.qb)  lt half)
+            + (v(xdut4.xcell14.qb)  - v(xdut4.xcell14.q)   lt half)
+            + (v(xdut4.xcell15.q)   - v(xdut4.xcell15.qb)  lt half)
let lost_bits = wrong[final] + wrong2[final] + wrong3[final] + wrong4[final]

* output latches
* Row 1 was read last, so each latch must hold held = 1 and dout = 1.
let latch = (v(xdut.xsense.held)  - v(xdut.xsense.held_n)  lt half)
+         + (v(xdut2.xsense.held) - v(xdut2.xsense.held_n) lt half)
+         + (v(xdut3.xsense.held) - v(xdut3.xsense.held_n) lt half)
+         + (v(xdut4.xsense.held) - v(xdut4.xsense.held_n) lt half)
+         + (v(dout) lt half) + (v(dout2) lt half) + (v(dout3) lt half) + (v(dout4) lt half)
let latch_errors = latch[final]

* ---- figures ---------------------------------------------------------
* Each data state gets its own figures. The judged core leakage is the
* larger of the two and the judged reduction the smaller.
let core_leakage_zero_na = -16e9 * core_end
let core_leakage_one_na  = -16e9 * one_end
let bare_leakage_zero_na = -16e9 * bare_end
let bare_leakage_one_na  = -16e9 * bare_one_end
let fixture_na           = -1e9 * fixture_end
let vgnd_mv              = 1000 * vgnd_end
let vgnd_one_mv          = 1000 * vgnd_one_end
let reduction_zero       = bare_end / core_end
let reduction_one        = bare_one_end / one_end
let drift_zero_pct       = 100 * (core_end - core_half) / core_end
let drift_one_pct        = 100 * (one_end - one_half) / one_end
let one_worse            = core_leakage_one_na gt core_leakage_zero_na
let core_leakage_na      = one_worse * core_leakage_one_na + (1 - one_worse) * core_leakage_zero_na
let core_leakage_half_na = -16e9 * (one_worse * one_half + (1 - one_worse) * core_half)
let lower_one            = reduction_one lt reduction_zero
let reduction            = lower_one * reduction_one + (1 - lower_one) * reduction_zero

echo "lost_bits = $&lost_bits"
echo "latch_errors = $&latch_errors"
echo "core_leakage_zero_na = $&core_leakage_zero_na"
echo "core_leakage_one_na = $&core_leakage_one_na"
echo "core_leakage_half_na = $&core_leakage_half_na"
echo "bare_leakage_zero_na = $&bare_leakage_zero_na"
echo "bare_leakage_one_na = $&bare_leakage_one_na"
echo "reduction_zero = $&reduction_zero"
echo "reduction_one = $&reduction_one"
echo "fixture_na = $&fixture_na"
echo "vgnd_mv = $&vgnd_mv"
echo "vgnd_one_mv = $&vgnd_one_mv"
echo "drift_zero_pct = $&drift_zero_pct"
echo "drift_one_pct = $&drift_one_pct"

* The slice figures stand for standby only with every bit and latch
* held and the current settled between t and 2t. Otherwise they are
* withheld, so their rows fail instead of judging another state.
if (lost_bits eq 0) and (latch_errors eq 0) and (abs(drift_zero_pct) le 5) and (abs(drift_one_pct) le 5)
  echo "core_leakage_na = $&core_leakage_na"
  echo "reduction = $&reduction"
else
  echo "standby not reached, core_leakage_na and reduction withheld"
end
.endc

.end
