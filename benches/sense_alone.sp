bausteinsram sense amplifier alone, energy, kickback, delay and leakage
* ----------------------------------------------------------------------
* sense_alone.sp   one sense amplifier with its own supplies
* ----------------------------------------------------------------------

* header.sp, kit.sp, amp.sp and overrides.sp are written into the run
* folder by scripts/sense_alone.py.
.include header.sp
.include kit.sp
.include amp.sp

* A default gmin of 1e-12 S adds picoamps on every junction, more than
* the amplifier leaks at 25 C.
.option gmin=1e-18

* ---- conditions ------------------------------------------------------
* The split is drawn by a current source in 0.5 ns, the charge that a
* cell would take from a 30 fF bitline for a 110 mV split.
.param bitline_cap = 30f
.param split       = 0.11
.param draw        = 0.5n
.param late        = 400n
.param sae_load    = '15*4.9f + 12f'
.include overrides.sp
.param draw_current = 'bitline_cap*split/draw'

* ---- supplies --------------------------------------------------------
* The amplifier, its output latch and driver, and the bitline precharge
* each have a source of their own. Buffers and loads are on vfix.
Vamp vamp 0 PWL(0 0 5n {vdd})
Vout vout 0 PWL(0 0 5n {vdd})
Vbit vbit 0 PWL(0 0 5n {vdd})
Vfix vfix 0 PWL(0 0 5n {vdd})

* ---- cycles ----------------------------------------------------------
* A cycle starting at T releases precharge at T, draws the split from
* T+0.5 to T+1 ns, raises sae from T+1.5 to T+4.5 ns and precharges
* again from T+5 ns. The reads are 1, 0, 0, 1, 1 at 10, 20 and 30 ns
* and at late and late + 10 ns, so cycles 2 and 4 flip dout and 3 and 5
* hold it. A second run stretches the idle spans after cycles 3 and 5
* to 100 us for the standby current with dout at 0 and at 1, because
* the nodes that a decision discharges come back by leakage over
* microseconds.
Vpre pre_in 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0
+                 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+                 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+                 {late} 0 {late+0.1n} {vdd} {late+5n} {vdd} {late+5.1n} 0
+                 {late+10n} 0 {late+10.1n} {vdd} {late+15n} {vdd} {late+15.1n} 0)
Vsae sae_in 0 PWL(0 0 11.5n 0 11.6n {vdd} 14.5n {vdd} 14.6n 0
+                 21.5n 0 21.6n {vdd} 24.5n {vdd} 24.6n 0
+                 31.5n 0 31.6n {vdd} 34.5n {vdd} 34.6n 0
+                 {late+1.5n} 0 {late+1.6n} {vdd} {late+4.5n} {vdd} {late+4.6n} 0
+                 {late+11.5n} 0 {late+11.6n} {vdd} {late+14.5n} {vdd} {late+14.6n} 0)

* a read of 0 discharges bl, a read of 1 blb
Ibl  bl  0 PWL(0 0 20.5n 0 20.55n {draw_current} 21n {draw_current} 21.05n 0
+                  30.5n 0 30.55n {draw_current} 31n {draw_current} 31.05n 0)
Iblb blb 0 PWL(0 0 10.5n 0 10.55n {draw_current} 11n {draw_current} 11.05n 0
+                  {late+0.5n} 0 {late+0.55n} {draw_current} {late+1n} {draw_current} {late+1.05n} 0
+                  {late+10.5n} 0 {late+10.55n} {draw_current} {late+11n} {draw_current} {late+11.05n} 0)

* ---- bitlines --------------------------------------------------------
Xbuf_pre pre_in 0 0 vfix vfix pre_n sky130_fd_sc_hd__buf_2
Xpc_bl   bl  pre_n vbit vbit sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xpc_blb  blb pre_n vbit vbit sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xpc_eq   bl  pre_n blb  vbit sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Cbl      bl  0 {bitline_cap}
Cblb     blb 0 {bitline_cap}

* ---- sense enable ----------------------------------------------------
* Csae stands for the other 15 amplifiers and the wire. Vsae_pin reads
* the charge that this amplifier takes from the line.
Xbuf_sae sae_in 0 0 vfix vfix sae_line sky130_fd_sc_hd__buf_2
Csae     sae_line 0 {sae_load}
Vsae_pin sae_line sae 0

* ---- amplifier and load ----------------------------------------------
Xdut  bl blb sae dout vamp 0 vout bsram_sense_amp_split
Cdout dout 0 10f
Xload dout 0 0 vfix vfix dout_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vfix) v(bl) v(blb) v(sae) v(dout) i(vamp) i(vout) i(vbit) i(vsae_pin)
tran 10p 800n 0 50p

let supply = v(vfix)[length(time) - 1]
set supply = "$&supply"
let half = 0.5 * $supply

* ---- per cycle -------------------------------------------------------
* cycles 2 to 5; the first starts from the power-up state of the latch
set starts = ( 20 30 400 410 )
let amp_sum = 0
let hold_sum = 0
let flip_sum = 0
let bit_sum = 0
let kick = 0
let wrong = 0
let sae_charge = 0
foreach start $starts
  let t0 = $start * 1e-9
  let t_sae = t0 + 1.45e-9
  let t_end = t0 + 10e-9
  meas tran q_amp integ i(vamp) from=$&t0 to=$&t_end
  meas tran q_out integ i(vout) from=$&t0 to=$&t_end
  meas tran q_bit integ i(vbit) from=$&t0 to=$&t_end
  let t_low = t0 + 4.5e-9
  meas tran q_sae integ i(vsae_pin) from=$&t_sae to=$&t_low
  let amp_sum = amp_sum - q_amp * $supply
  let bit_sum = bit_sum - q_bit * $supply
  let sae_charge = sae_charge + q_sae
  let flipped = ($start eq 20) + ($start eq 400)
  if flipped gt 0
    let flip_sum = flip_sum - q_out * $supply
  else
    let hold_sum = hold_sum - q_out * $supply
  end

  * kickback, either bitline, while sae is high and both float
  meas tran bl_ref find v(bl) at=$&t_sae
  meas tran blb_ref find v(blb) at=$&t_sae
  meas tran bl_high max v(bl) from=$&t_sae to=$&t_low
  meas tran bl_low min v(bl) from=$&t_sae to=$&t_low
  meas tran blb_high max v(blb) from=$&t_sae to=$&t_low
  meas tran blb_low min v(blb) from=$&t_sae to=$&t_low
  let kick = max(kick, max(bl_high - bl_ref, bl_ref - bl_low))
  let kick = max(kick, max(blb_high - blb_ref, blb_ref - blb_low))

  * dout after the decision
  meas tran dout_read find v(dout) at=$&t_low
  let wrong = wrong + ((dout_read gt half) ne ($start gt 100))
end

* ---- delay -----------------------------------------------------------
meas tran sae_fall_cycle when v(sae)=$&half rise=2
meas tran dout_fall when v(dout)=$&half fall=1 td=20n
meas tran sae_rise_cycle when v(sae)=$&half rise=4
meas tran dout_rise when v(dout)=$&half rise=1 td=400n
let delay_fall_ps = 1e12 * (dout_fall - sae_fall_cycle)
let delay_rise_ps = 1e12 * (dout_rise - sae_rise_cycle)

* ---- split at sae ----------------------------------------------------
let bitline_split = v(bl) - v(blb)
meas tran split_zero find bitline_split at=21.45n
meas tran split_one find bitline_split at=401.45n

* ---- figures ---------------------------------------------------------
* The split's own charge, 30 fF times 110 mV, is taken out of the
* bitline figure, which leaves what the amplifier disturbs.
let decision_fj = 1e15 * amp_sum / 4
let output_flip_fj = 1e15 * flip_sum / 2
let output_hold_fj = 1e15 * hold_sum / 2
let bitline_fj = 1e15 * bit_sum / 4
let bitline_disturb_fj = bitline_fj - 1e15 * 30e-15 * 0.11 * $supply
let split_zero_mv = -1e3 * split_zero
let split_one_mv = 1e3 * split_one
let kickback_mv = 1e3 * kick
let edge_difference_ps = abs(delay_rise_ps - delay_fall_ps)
let sae_cap_ff = 1e15 * sae_charge / 4 / $supply
echo "wrong_reads = $&wrong"
echo "split_zero_mv = $&split_zero_mv"
echo "split_one_mv = $&split_one_mv"
echo "decision_fj = $&decision_fj"
echo "output_flip_fj = $&output_flip_fj"
echo "output_hold_fj = $&output_hold_fj"
echo "bitline_fj = $&bitline_fj"
echo "bitline_disturb_fj = $&bitline_disturb_fj"
echo "kickback_mv = $&kickback_mv"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "edge_difference_ps = $&edge_difference_ps"
echo "sae_cap_ff = $&sae_cap_ff"

* ---- standby ---------------------------------------------------------
* abstol comes down so that currents of a few fA still count
option abstol=1e-15 method=gear
alterparam late = 100u
reset
tran 1n 200u
meas tran amp_leak_0 avg i(vamp) from=90u to=99u
meas tran out_leak_0 avg i(vout) from=90u to=99u
meas tran amp_leak_1 avg i(vamp) from=190u to=199u
meas tran out_leak_1 avg i(vout) from=190u to=199u

let leakage_dout0_pa = -1e12 * (amp_leak_0 + out_leak_0)
let leakage_dout1_pa = -1e12 * (amp_leak_1 + out_leak_1)
let output_leakage_dout0_pa = -1e12 * out_leak_0
let output_leakage_dout1_pa = -1e12 * out_leak_1
echo "leakage_dout0_pa = $&leakage_dout0_pa"
echo "leakage_dout1_pa = $&leakage_dout1_pa"
echo "output_leakage_dout0_pa = $&output_leakage_dout0_pa"
echo "output_leakage_dout1_pa = $&output_leakage_dout1_pa"
.endc

.end
