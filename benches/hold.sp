bausteinsram standby hold margin, noise-source method
* ----------------------------------------------------------------------
* hold.sp   standby hold SNM of one column, footer off
* ----------------------------------------------------------------------

.include $ROOT/build/cells/bsram_bitcell_hold.sp

.option gmin=1e-18 trtol=300
* trtol is raised because at the cold corners the solution's own noise
* would otherwise hold the time step near a second. The figure moves by
* under 2 mV.

* Mismatch is switched on by signoff for sampled runs only. Setting
* mc_mm_switch here makes a nominal run refuse the deck.

* ---- supplies and controls -------------------------------------------
Vdd      vdd      0 {vdd}
Vfixture vfix     0 {vdd}
Vwl      wl_in    0 0
Vpre     pre_n_in 0 0
Vawake   awake_in 0 0

* ---- control buffers on the fixture supply --------------------------
Xbuf_wl    wl_in    0 0 vfix vfix wl    sky130_fd_sc_hd__buf_2
Xbuf_pre   pre_n_in 0 0 vfix vfix pre_n sky130_fd_sc_hd__buf_2
Xbuf_awake awake_in 0 0 vfix vfix awake sky130_fd_sc_hd__buf_2
Vnoise vn     0 pwl(0 0 {settle} 0 {settle + ramp} {(1 - 2 * dut_q) * 0.55 * vdd})

* ---- standby column --------------------------------------------------
* vgnd carries no source, so only the footer's leakage can sink the
* column's current
xpre    bl blb pre_n vdd bsram_precharge
xfooter vgnd awake 0 bsram_footer

xcell0  bl blb wl vdd vgnd 0 bsram_bitcell
xcell1  bl blb wl vdd vgnd 0 bsram_bitcell
xcell2  bl blb wl vdd vgnd 0 bsram_bitcell
xcell3  bl blb wl vdd vgnd 0 bsram_bitcell
xcell4  bl blb wl vdd vgnd 0 bsram_bitcell
xcell5  bl blb wl vdd vgnd 0 bsram_bitcell
xcell6  bl blb wl vdd vgnd 0 bsram_bitcell
xcell7  bl blb wl vdd vgnd 0 bsram_bitcell
xcell8  bl blb wl vdd vgnd 0 bsram_bitcell
xcell9  bl blb wl vdd vgnd 0 bsram_bitcell
xcell10 bl blb wl vdd vgnd 0 bsram_bitcell
xcell11 bl blb wl vdd vgnd 0 bsram_bitcell
xcell12 bl blb wl vdd vgnd 0 bsram_bitcell
xcell13 bl blb wl vdd vgnd 0 bsram_bitcell
xcell14 bl blb wl vdd vgnd 0 bsram_bitcell
xdut    bl blb wl vdd vgnd 0 vn bsram_bitcell_hold

* ---- checkerboard ----------------------------------------------------
* The nodesets give the operating point that times the ramp. Each ramp
* then starts from the .ic values, which hold the checkerboard through
* the transient's own operating point, with the cell under test set by
* dut_q and the low nodes at the first point's vgnd. Nodesets alone are
* not used there because at the cold corners an operating point with
* the cell under test flipped can settle in the wrong state.
.param dut_q=0 settle=1 ramp=10 low=0
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
.nodeset v(xcell0.q)=0          v(xcell0.qb)={vdd}
.nodeset v(xcell1.q)={vdd}      v(xcell1.qb)=0
.nodeset v(xcell2.q)=0          v(xcell2.qb)={vdd}
.nodeset v(xcell3.q)={vdd}      v(xcell3.qb)=0
.nodeset v(xcell4.q)=0          v(xcell4.qb)={vdd}
.nodeset v(xcell5.q)={vdd}      v(xcell5.qb)=0
.nodeset v(xcell6.q)=0          v(xcell6.qb)={vdd}
.nodeset v(xcell7.q)={vdd}      v(xcell7.qb)=0
.nodeset v(xcell8.q)=0          v(xcell8.qb)={vdd}
.nodeset v(xcell9.q)={vdd}      v(xcell9.qb)=0
.nodeset v(xcell10.q)=0         v(xcell10.qb)={vdd}
.nodeset v(xcell11.q)={vdd}     v(xcell11.qb)=0
.nodeset v(xcell12.q)=0         v(xcell12.qb)={vdd}
.nodeset v(xcell13.q)={vdd}     v(xcell13.qb)=0
.nodeset v(xcell14.q)=0         v(xcell14.qb)={vdd}

.ic v(vgnd)={low} v(bl)={vdd} v(blb)={vdd}
.ic v(xdut.q)={dut_q * vdd + (1 - dut_q) * low} v(xdut.qb)={(1 - dut_q) * vdd + dut_q * low}
.ic v(xcell0.q)={low}      v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd}      v(xcell1.qb)={low}
.ic v(xcell2.q)={low}      v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd}      v(xcell3.qb)={low}
.ic v(xcell4.q)={low}      v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd}      v(xcell5.qb)={low}
.ic v(xcell6.q)={low}      v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd}      v(xcell7.qb)={low}
.ic v(xcell8.q)={low}      v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd}      v(xcell9.qb)={low}
.ic v(xcell10.q)={low}     v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd}     v(xcell11.qb)={low}
.ic v(xcell12.q)={low}     v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd}     v(xcell13.qb)={low}
.ic v(xcell14.q)={low}     v(xcell14.qb)={vdd}

.control
set num_threads=1
save v(vn) v(vdd) i(vdd) v(vgnd) v(xdut.q) v(xdut.qb)
+ v(xcell0.q)  v(xcell0.qb)  v(xcell1.q)  v(xcell1.qb)  v(xcell2.q)  v(xcell2.qb)
+ v(xcell3.q)  v(xcell3.qb)  v(xcell4.q)  v(xcell4.qb)  v(xcell5.q)  v(xcell5.qb)
+ v(xcell6.q)  v(xcell6.qb)  v(xcell7.q)  v(xcell7.qb)  v(xcell8.q)  v(xcell8.qb)
+ v(xcell9.q)  v(xcell9.qb)  v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb)
+ v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb)
define lower(a, b) (a + b - abs(a - b)) / 2

* ---- ramp timing -----------------------------------------------------
* The column settles on a time scale set by its own leakage, from about
* a millisecond hot to tens of seconds cold, and much slower close to the
* upset. The noise ramp therefore lasts 1.5e-10 C over the supply current
* and vn moves at most 2 mV a step. Ten times slower moves the figure by
* under 2 mV. A dc sweep is not used because at the cold corners its
* Newton steps jump between the cell's states.
op
let ramp = 1.5e-10 / abs(i(vdd))
let settle = ramp / 10
let finish = settle + ramp
let largest = ramp / 500
let first = ramp / 1e5
let low = v(vgnd)
set ramp = "$&ramp"
set settle = "$&settle"
set finish = "$&finish"
set largest = "$&largest"
set first = "$&first"
set low = "$&low"

* ---- state q = 0, vn rising ------------------------------------------
* Each run stops at the first point past the upset. A cell has lost its
* data once its split, signed by the stored value, is below 0.1 V.
alterparam settle = $settle
alterparam ramp = $ramp
alterparam low = $low
reset
stop when v(xdut.q) > v(xdut.qb)
tran $first $finish 0 $largest
let worst = v(xdut.qb)   - v(xdut.q)
let worst = lower(worst, v(xcell0.qb)  - v(xcell0.q)  )
let worst = lower(worst, v(xcell1.q)   - v(xcell1.qb) )
let worst = lower(worst, v(xcell2.qb)  - v(xcell2.q)  )
let worst = lower(worst, v(xcell3.q)   - v(xcell3.qb) )
let worst = lower(worst, v(xcell4.qb)  - v(xcell4.q)  )
let worst = lower(worst, v(xcell5.q)   - v(xcell5.qb) )
let worst = lower(worst, v(xcell6.qb)  - v(xcell6.q)  )
let worst = lower(worst, v(xcell7.q)   - v(xcell7.qb) )
let worst = lower(worst, v(xcell8.qb)  - v(xcell8.q)  )
let worst = lower(worst, v(xcell9.q)   - v(xcell9.qb) )
let worst = lower(worst, v(xcell10.qb) - v(xcell10.q) )
let worst = lower(worst, v(xcell11.q)  - v(xcell11.qb))
let worst = lower(worst, v(xcell12.qb) - v(xcell12.q) )
let worst = lower(worst, v(xcell13.q)  - v(xcell13.qb))
let worst = lower(worst, v(xcell14.qb) - v(xcell14.q) )
meas tran upset_q0 find v(vn) when worst=0.1 fall=1
meas tran vgnd_v find v(vgnd) at=$settle
let snm_q0 = 1000 * upset_q0
let vgnd_mv = 1000 * vgnd_v
set snm_q0 = "$&snm_q0"
set vgnd_mv = "$&vgnd_mv"

* ---- state q = 1, vn falling -----------------------------------------
alterparam dut_q = 1
reset
delete all
stop when v(xdut.qb) > v(xdut.q)
tran $first $finish 0 $largest
let worst = v(xdut.q)    - v(xdut.qb)
let worst = lower(worst, v(xcell0.qb)  - v(xcell0.q)  )
let worst = lower(worst, v(xcell1.q)   - v(xcell1.qb) )
let worst = lower(worst, v(xcell2.qb)  - v(xcell2.q)  )
let worst = lower(worst, v(xcell3.q)   - v(xcell3.qb) )
let worst = lower(worst, v(xcell4.qb)  - v(xcell4.q)  )
let worst = lower(worst, v(xcell5.q)   - v(xcell5.qb) )
let worst = lower(worst, v(xcell6.qb)  - v(xcell6.q)  )
let worst = lower(worst, v(xcell7.q)   - v(xcell7.qb) )
let worst = lower(worst, v(xcell8.qb)  - v(xcell8.q)  )
let worst = lower(worst, v(xcell9.q)   - v(xcell9.qb) )
let worst = lower(worst, v(xcell10.qb) - v(xcell10.q) )
let worst = lower(worst, v(xcell11.q)  - v(xcell11.qb))
let worst = lower(worst, v(xcell12.qb) - v(xcell12.q) )
let worst = lower(worst, v(xcell13.q)  - v(xcell13.qb))
let worst = lower(worst, v(xcell14.qb) - v(xcell14.q) )
meas tran upset_q1 find v(vn) when worst=0.1 fall=1
let snm_q1 = -1000 * upset_q1
set snm_q1 = "$&snm_q1"

* ---- figures ---------------------------------------------------------
set snm_mv = $snm_q0
set worse_state = 0
if $snm_q1 < $snm_q0
  set snm_mv = $snm_q1
  set worse_state = 1
end
echo "snm_mv = $snm_mv"
echo "vgnd_mv = $vgnd_mv"
echo "snm_q0_mv = $snm_q0"
echo "snm_q1_mv = $snm_q1"
echo "worse_state = $worse_state"
echo "ramp_s = $ramp"
.endc

.end
