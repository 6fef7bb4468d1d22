bausteinsram sense amplifier input offset
* ----------------------------------------------------------------------
* offset.sp   input offset of one sense amplifier
* ----------------------------------------------------------------------

* Mismatch is switched on by signoff for sampled runs only. Setting
* mc_mm_switch here makes a nominal run refuse the deck.

* The step is held to 20 ps and reltol tightened, because with 50 ps
* steps and the default reltol the flip point moves by 8 mV at tt. Steps
* of 3 ps with reltol 1e-5 move it by 0.15 mV, and 20 ps steps give the
* same flip points as 10 ps at ss_cold and sf_cold in half the time.
.option reltol=1e-4

* ---- conditions ------------------------------------------------------
* Each bitline is 40 fF, charged from its source through a kit pfet that
* opens before sae rises, so the bitline floats through the decision as
* a released bitline does and the kickback of the input pair stays on
* it. The split under test sits half a typical split below the
* precharge level.
.param split       = 0.1
.param preset      = -0.4
.param common_drop = 0.1
.param bitline_cap = 40f
.param sae_load    = '15*4.9f + 12f'

* ---- supplies --------------------------------------------------------
Vdd      vdd   0 PWL(0 0 5n {vdd})
Vfixture vfix  0 PWL(0 0 5n {vdd})

* ---- bitlines --------------------------------------------------------
* The first decision at 10 ns reads the preset as a read would, one
* bitline at vdd and the other lower by the preset split, and sets the
* output latch. The bitlines then move to the split under test and are
* released at 21 ns, 2 ns before sae rises again.
Vbl      bl_source  0 PWL(0 0 5n {vdd - max(0, -preset)}
+                         15n {vdd - max(0, -preset)}
+                         15.2n {vdd - common_drop + split/2})
Vblb     blb_source 0 PWL(0 0 5n {vdd - max(0, preset)}
+                         15n {vdd - max(0, preset)}
+                         15.2n {vdd - common_drop - split/2})
Vrelease release_in 0 PWL(0 0 21n 0 21.2n {vdd})
Xbuf_rel release_in 0 0 vfix vfix release sky130_fd_sc_hd__buf_2

Xpass_bl  bl  release bl_source  vfix sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xpass_blb blb release blb_source vfix sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cbl      bl  0 {bitline_cap}
Cblb     blb 0 {bitline_cap}

* ---- sense enable ----------------------------------------------------
* Csae stands for the other 15 amplifiers and the wire, so the edge is
* as slow as in the macro.
Vsae     sae_in 0 PWL(0 0 10n 0 10.2n {vdd} 14n {vdd} 14.2n 0 23n 0 23.2n {vdd})
Xbuf_sae sae_in 0 0 vfix vfix sae sky130_fd_sc_hd__buf_2
Csae     sae    0 {sae_load}

* ---- amplifier and load ----------------------------------------------
Xdut     bl blb sae dout vdd 0 bsram_sense_amp

Cdout    dout 0 10f
Xload    dout 0 0 vfix vfix dout_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(bl) v(blb) v(release) v(sae) v(dout) v(xdut.out_t) v(xdut.out_c)

* ---- offset searches -------------------------------------------------
* A load on out_t or out_c that depends on the data held in the output
* latch moves the flip point with the previous read, so each search keeps
* one preset. offset_mv comes from the search with dout preset low,
* offset_after_one_mv from the one with dout preset high.
*
* A trial is one power-up and two decisions. The first two trials check
* that -bound reads 0 and +bound reads 1, and 7 halvings of the bracket
* follow (1.25 mV). Every trial must show that the preset decision took
* and that the bitlines reached the split under test. The pass devices
* inject about 1.7% of the split as they open, so the split is checked
* within 5% and 1 mV. The flip point is the mean of the bitline splits
* measured at the two ends of the last bracket.
*
* The second search first tries the two ends of the first search's last
* bracket, then halves as the first did. A halving whose answer already
* follows from a tried split (lower ones read 0, higher ones 1) is taken
* without a trial. Both searches therefore end on the same 1.25 mV grid
* as a plain bisection, and the second needs 4 trials in place of 9 when
* the flip point has not moved. Five runs at ss_cold took 38 s in place
* of 51 s, and five at sf_cold 35 s in place of 60 s, with the same
* figures. Splits closer than 0.1 uV count as the same point.
*
* Both bounds must resolve the latch to more than half the supply within
* 12 ns of sae, and dout must follow every decision that resolved by
* then. A halving close to the flip point can hold the latch near its
* balance point for over 15 ns at the cold corners, so it is read by the
* sign of out_c - out_t at the end and counted in unresolved_trials.
set bound = 0.08
set halvings = 7
set tolerance = 1e-7
set broken = 0
set unresolved = 0
set guesses = 0

foreach preset -0.4 0.4
  alterparam preset = $preset
  set low = -$bound
  set high = $bound
  set zero_at = -$bound
  set one_at = $bound
  set trial = 0
  set halved = 0
  set guess = 0
  while 1
    * next split
    * kind 0 and 1 are the bounds, 2 a guess, 3 a halving
    set simulate = 1
    if $trial eq 0
      set kind = 0
      set split = -$bound
    end
    if $trial eq 1
      set kind = 1
      set split = $bound
    end
    if $trial gt 1
      if $guess lt $guesses
        set kind = 2
        set split = $guess_low
        if $guess eq 1
          set split = $guess_high
        end
        let next = $guess + 1
        set guess = "$&next"
        let known = (($split) le ($zero_at) + $tolerance) + (($split) ge ($one_at) - $tolerance)
        if known gt 0
          set simulate = 0
        end
      else
        if $halved ge $halvings
          break
        end
        set kind = 3
        let middle = (($low) + ($high)) / 2
        set split = "$&middle"
        let next = $halved + 1
        set halved = "$&next"
        let known_zero = ($split) le ($zero_at) + $tolerance
        let known_one = ($split) ge ($one_at) - $tolerance
        if known_zero gt 0
          set simulate = 0
          set low = $split
        end
        if known_one gt 0
          set simulate = 0
          set high = $split
        end
      end
    end

    * trial
    if $simulate eq 1
      alterparam split = $split
      reset
      tran 20p 40n 0 20p

      let last = length(time) - 1
      let half = 0.5 * v(vdd)[last]
      let bitline_split = v(bl) - v(blb)
      meas tran dout_before find v(dout) at=22n
      meas tran split_trial find bitline_split at=23n
      let expected = $preset gt 0
      let latch_split = v(xdut.out_c) - v(xdut.out_t)
      meas tran latch_early find latch_split at=35n
      let read_one = latch_split[last] gt 0
      let wrong = ((dout_before gt half) ne expected) + (abs(split_trial - ($split)) gt 1e-3 + 0.05 * abs($split))
      let resolved = abs(latch_early) gt half
      let wrong = wrong + resolved * ((v(dout)[last] gt half) ne read_one)
      if $kind lt 2
        let wrong = wrong + (resolved eq 0)
      end
      if resolved eq 0
        let count = $unresolved + 1
        set unresolved = "$&count"
      end
      if $kind eq 0
        let wrong = wrong + read_one
      end
      if $kind eq 1
        let wrong = wrong + (read_one eq 0)
      end
      if wrong gt 0
        set broken = 1
        echo "preset $preset, split $split V: trial invalid or bound not bracketed"
      end

      if read_one
        set one_at = $split
        set one_split = "$&split_trial"
        if $kind eq 3
          set high = $split
        end
      else
        set zero_at = $split
        set zero_split = "$&split_trial"
        if $kind eq 3
          set low = $split
        end
      end
    end

    let next = $trial + 1
    set trial = "$&next"
  end

  * The last bracket must end on tried splits, or the grids disagree.
  let apart = (abs(($low) - ($zero_at)) gt $tolerance) + (abs(($high) - ($one_at)) gt $tolerance)
  if apart gt 0
    set broken = 1
    echo "preset $preset: last bracket $low to $high V does not end on tried splits"
  end

  let flip_mv = 500 * (($zero_split) + ($one_split))
  if $preset lt 0
    set offset_mv = "$&flip_mv"
  else
    set offset_after_one_mv = "$&flip_mv"
  end
  set guess_low = $low
  set guess_high = $high
  set guesses = 2
end

* ---- decision time ---------------------------------------------------
* A 100 mV split against the stored data, once each way. The edges are
* only measured when dout has moved, so a missed decision withholds the
* figure without voiding the run.
set decided = 1
alterparam preset = -0.4
alterparam split = 0.1
reset
tran 20p 40n 0 20p
let last = length(time) - 1
let half = 0.5 * v(vdd)[last]
set half = "$&half"
if v(dout)[last] gt half
  meas tran sae_edge when v(sae)=$half rise=2
  meas tran dout_edge when v(dout)=$half rise=1 td=22n
  let rise_ps = 1e12 * (dout_edge - sae_edge)
  set decision_rise_ps = "$&rise_ps"
else
  set decided = 0
  set decision_rise_ps = 0
end

alterparam preset = 0.4
alterparam split = -0.1
reset
tran 20p 40n 0 20p
let last = length(time) - 1
if v(dout)[last] lt $half
  meas tran sae_edge when v(sae)=$half rise=2
  meas tran dout_edge when v(dout)=$half fall=1 td=22n
  let fall_ps = 1e12 * (dout_edge - sae_edge)
  set decision_fall_ps = "$&fall_ps"
else
  set decided = 0
  set decision_fall_ps = 0
end

* ---- figures ---------------------------------------------------------
* A search that was never bracketed, or any invalid trial, withholds the
* offsets so that their rows fail instead of reading a bound.
if $broken eq 0
  let hysteresis_mv = $offset_mv - ($offset_after_one_mv)
  echo "offset_mv = $offset_mv"
  echo "offset_after_one_mv = $offset_after_one_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "unresolved_trials = $unresolved"
else
  echo "offset search failed, offset_mv withheld"
end

if $decided eq 1
  let decision_ps = $decision_rise_ps
  if $decision_fall_ps > $decision_rise_ps
    let decision_ps = $decision_fall_ps
  end
  echo "decision_rise_ps = $decision_rise_ps"
  echo "decision_fall_ps = $decision_fall_ps"
  echo "decision_ps = $&decision_ps"
else
  echo "no decision on a 100 mV split, decision_ps withheld"
end
.endc

.end
