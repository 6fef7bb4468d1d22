.. ----------------------------------------------------------------------
.. design_review.rst   review findings and the tests that cover them
.. ----------------------------------------------------------------------

==========================
bausteinsram design review
==========================

1 Result
========

The plan was reviewed before design work by reviewers who had no part in
it, and a second set of cases was raised later from the plan and the
specification. DR15 to DR21 come from a review of the first cut's
netlists and waveforms. DR22 to DR26 come from the read waveforms of the
drawn macro at tt and explain most of its read energy. R1 to R5 come from
a review of the repaired timing (replica bitline, dummy row and latch
changes) by a reviewer who had no part in it, worked with the column and
energy benches and an Icarus bench of its own. DR1 to DR14 were worked by reading and arithmetic.
The table gives each failing case, its severity, the fix and the test or
run that now covers it. Rows marked open name the item in
``signoff/pending`` that carries them.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A DC source forcing one storage node drags the floating virtual
       ground with it, so the butterfly overstates the standby margin.
     - serious
     - Noise-source method on a generated cell variant with two series
       DC sources; ``vgnd`` is never tied to a source.
     - ``hold`` bench (``hold_snm_standby``); footer-on, width-sweep and
       gmin checks in section 2
   * - DR2
     - Benches of 64 cycles end long before ``vgnd`` charges by leakage,
       so they measure a state that is not standby.
     - serious
     - Standby and wake benches stop the clock for 1 s with a large
       maximum step; the standby figure is printed at t and 2t.
     - ``standby`` and ``wake`` benches; section 2
   * - DR3
     - Write drivers on the registered ``we`` fight precharge after a
       write and through standby.
     - serious
     - ``write_en`` from the sequencer, high only inside a write's
       wordline pulse, after ``pre_n`` rises and never while ``awake``
       is low.
     - Logic bench (``logic_bench``); ``function`` bench pattern writes
       word 15 then reads word 0 and prints ``largest_inequality_mv``
       (own row ``precharge_equal``)
   * - DR4
     - The footer line is slow, so a wordline can open before the
       footers are on.
     - serious
     - ``awake`` from a ``buf_16``; the predecoders take ``awake_far``
       from the far end of the footer line as a second enable.
     - ``wake`` bench prints ``awake_far_ns``, ``vgnd_settled_ns`` and
       ``wordline_ns``; section 2
   * - DR5
     - Fixture buffers on the slice supply count as core leakage.
     - serious
     - Fixture cells on a supply of their own.
     - ``standby`` bench prints ``fixture_na`` apart; section 2
   * - DR6
     - A column bench with aligned buffer edges fires sense earlier
       than the macro.
     - serious
     - The column bench uses the sequencer netlist, both predecoders,
       16 wordline drivers and the sense delay, with the other columns'
       loads.
     - ``column`` bench; section 2
   * - DR7
     - The read bench starts from an unknown ``dout``.
     - serious
     - The measured read follows a read of the complement word.
     - ``read`` and ``wake`` benches fail a run whose ``dout`` already
       holds the measured word; unit tests of ``benches/measure.py``
   * - DR8
     - The footer was to be sized at fs_hot, which is not the binding
       corner for pull-ups of 0.5 um or longer.
     - wastes time
     - The footer is sized on the hold bench at all five corners.
     - ``hold`` bench at five corners
   * - DR9
     - The CPU budget left out its largest items.
     - wastes time
     - Runs budgeted by count and measured; the netlist expansion of the
       kit's binned models dominates a macro run.
     - Run times in the README
   * - DR10
     - Clock to wordline under-budgeted.
     - minor
     - Budget 2.0 ns at ss_cold.
     - ``read`` bench prints ``clock_to_wordline_ns``
   * - DR11
     - Read energy split under-counts the sequencer.
     - minor
     - Budget re-split to 4.3 pJ.
     - ``energy`` bench prints ``idle_energy_pj`` beside the read
   * - DR12
     - A reset in mid-write ends the pulse early.
     - minor
     - The word being written is undefined after such a reset; every
       other word is kept.
     - ``reset`` bench (own row ``reset_during_write``)
   * - DR13
     - A reset in mid-write of word 15 that clears ``addr_q`` at once
       moves the open wordline to word 0 while the bitlines still carry
       word 15's data.
     - serious
     - ``addr_q`` and ``din_q`` are latches that open only while ``clk``
       and ``pre_n`` are both low; ``rst_n`` drops ``wl_en`` and
       ``write_en`` directly and never touches ``addr_q``.
     - Logic bench (mid-write reset keeps ``addr_q``); ``reset`` bench
       reads the other 15 words back on transistors at fs_hot
   * - DR14
     - No minimum clock high time, low time or period was defined, so
       the phase budgets had no value.
     - serious
     - The minimum period is 10 ns with 5 ns high and 5 ns low, and
       every macro bench runs at exactly these values.
     - ``function`` bench at five corners; own rows
       ``sense_in_high_phase`` and ``precharge_equal``
   * - DR15
     - ``dout`` moved in 31 of 32 write cycles at ff_hot and fs_hot, because
       the isolation pfets passed a bitline held at 0 V into the output
       latch while ``sae`` was low.
     - serious
     - A latch-type amplifier with the bitlines on its input gates only.
       Its outputs rest at ``vdd`` while ``sae`` is low, so the output
       latch takes data only while ``sae`` is high.
     - Own row ``dout_still_in_writes`` (``function.write_dout_moves``,
       at most 0, five corners)
   * - DR16
     - Precharge turned on while the written row's wordline was still
       open, for 0.76 ns at ss_cold and 0.68 ns at fs_hot at the end of
       every write.
     - serious
     - A dummy row, decoded and loaded like a real one, returns ``wl_far``
       to the sequencer, and ``pre_n`` and the latches wait for it.
     - Own row ``precharge_after_wordline``
       (``function.precharge_overlap_ns``, at most 0, five corners);
       logic bench
   * - DR17
     - ``sae`` fired after splits of 1.1 to 1.7 V, so the amplifier's
       offset never mattered and the mismatch row could not fail on it.
     - serious
     - A replica bitline with two replica cells, on a replica wordline
       decoded two gates ahead of a real row, fires ``sae`` in reads.
       The access devices moved to L = 1 um so that the bitline does not
       outrun the detector and driver. The offset bench then showed a
       hysteresis of 45 mV from the nand output latch on ``out_t`` and
       ``out_c``, and a sigma of 9 mV. Equal buffers now isolate the
       latch, and the input pair and n latch are larger (3 sigma about
       the mean under 15 mV at ss_cold and sf_cold).
     - Own rows ``split_at_sae_smallest`` (at least 60 mV, three times
       the 20 mV offset budget) and ``split_at_sae_largest`` (at most
       600 mV); ``offset`` bench with 50 samples, own rows
       ``sense_offset`` and ``sense_offset_after_one`` (within 20 mV,
       ss_cold and sf_cold)
   * - DR18
     - The standby current at the ``vdd`` pin was not measured, and the
       footerless periphery drew about nine times the core at tt.
     - serious
     - The wake bench prints the macro's own supply current at the end
       of 10 s of standby with the clock stopped.
     - Own rows ``standby_pin_tt`` (at most 5 nA) and
       ``standby_pin_ff_hot`` (at most 500 nA)
   * - DR19
     - ``hold = clk | pre_n`` stayed low through a standby with the clock
       stopped, so ``din`` edges switched every slice's write-driver
       inverter on the core supply.
     - serious
     - ``hold = clk | pre_n | sleep``. The macro benches keep ``sleep`` high
       through standby and drop it in the low phase before the wake edge.
     - Logic bench (``addr_q`` and ``din_q`` still while ``sleep`` is high,
       clock running and stopped)
   * - DR20
     - ``awake_q`` reset to 1, so a reset during a stopped-clock standby
       turned every footer on.
     - minor
     - ``awake_q`` resets to 0. The first edge after a reset that samples
       ``sleep = 0`` turns the footers on and carries out its access as
       at a wake edge.
     - Logic bench and reset test
   * - DR21
     - The hold bench drove ``wl``, ``pre_n`` and ``awake`` from plain
       sources.
     - minor
     - The controls go through kit buffers on a fixture supply.
     - ``hold`` bench
   * - R1
     - The dummy row's cells had their bitlines on ``vdd``, so each drew a
       read current (47.8 uA at tt) while ``wl_far`` was high. Read energy
       rose to 7.70 pJ at tt against the 7 pJ limit.
     - serious
     - The dummy cells sit wholly on ``vss``. They load the row with gate
       charge and draw no read current.
     - ``energy`` bench (``read_energy``)
   * - R2
     - The column bench loaded each wordline with the charge of a cell
       with 0.25 um access devices (1.33 fF a column against 2.9 fF), so
       its wordlines rose 0.15 ns early and its split at ``sae`` at
       ss_cold was 587 to 773 mV against 131 to 221 mV with the right load.
     - serious
     - The load is 2.9 fF a column, measured on the L = 1 um cell.
     - ``column`` bench (``function_mismatch``)
   * - R3
     - ``sae`` follows the replica wordline by gate delays, because three
       replica cells empty ``rbl`` in about 0.2 ns. The split at ``sae``
       therefore spreads by a factor of about four over the corners, and
       wordline wire delay in the macro moves it.
     - minor
     - None now. The macro's split rows hold it between 60 and 600 mV at
       every corner, on the extracted slice.
     - Own rows ``split_at_sae_smallest`` and ``split_at_sae_largest``
   * - R4
     - The amplifier's 1.5 um2 input gates kick the high bitline from
       1.67 to 1.07 V at sf_cold after ``sae``, while the wordline stays
       open for 1.7 ns more.
     - minor
     - None now. No read disturb was seen at any corner, and the
       decision is already latched.
     - ``function`` and ``column`` benches (bit errors)
   * - R5
     - The architecture still says that reset leaves the footers on, and
       describes ``bsram_sense_delay`` as an inverter chain.
     - minor
     - The project's own files follow the design, and the architecture
       now describes reset with the footers off, the replica sense
       timing and the model bench's access figure.
     - Closed, no test needed
   * - DR22
     - The read wordline stays open 1.2 ns after ``sae`` rises, so the
       read cell pulls the low bitline to 0.15 V on every read.
     - serious
     - ``sae`` ends the read's ``wl_en`` through one gate of the
       sequencer, and the decoder's pull-downs are wider. The wordline now
       falls through half the supply 0.48 ns after ``sae`` at tt. The low
       bitline still reaches 0.61 V at tt (run CI-13), mostly through the kickback of
       DR23.
     - Own row ``bitline_swing`` (``function`` bench, every corner), open
       in ``signoff/pending``
   * - DR23
     - The input pair's channel forms from the bitlines when the tail
       switches, and the high bitline falls by about 0.5 V.
     - serious
     - Not mended. A pair with grounded sources left the bitlines alone
       but failed the offset rows, and a weaker tail or a smaller pair cut
       the kickback by a fifth at most. The pair is now 2 um2 a device,
       the least that keeps the offset rows.
     - Own row ``sense_kickback`` (``function`` bench, every corner), open
       in ``signoff/pending``
   * - DR24
     - Precharge turns on 0.35 ns before ``sae`` falls.
     - serious
     - ``sae`` is an input of the precharge gate, so ``pre_n`` stays high
       until ``sae`` has fallen.
     - Own row ``precharge_after_sae`` (``function`` bench, every corner)
       and the sequencer bench
   * - DR25
     - The amplifier takes 235 fJ a decision, 3.4 pJ a word with the
       latch recharge.
     - serious
     - The precharge of the input pair's drains is gone and the pair is
       2 um2 a device. The amplifier alone takes 147 fJ a decision at tt,
       and the 16 amplifiers 2.09 pJ of a read in the macro (run CI-13).
     - ``energy`` bench (``read_energy`` and its split by block),
       ``make sense-alone``
   * - DR26
     - The output latch's keepers fight set and reset, and the
       cross-coupled restore pfets draw charge in reads.
     - serious
     - Each half of the keeper is cut by the device that the opposite
       write turns on. The restore pair sits on a rail that a pfet from
       ``write_en_n`` cuts outside writes.
     - ``energy`` bench split (output latches, bitlines), ``column``
       bench at ss_cold and ``function`` bench at fs_hot
   * - DR27
     - With ``din_q`` held at 1 in standby the model missed the slice by
       99% at ss_cold.
     - serious
     - The model's periphery runs in both data states.
     - Own row ``model_leakage_data_one``, ``model_leakage``, ``standby``
       bench
   * - DR28
     - A read whose 16 outputs rise, with the sequencer's cells as
       drawn, cost 7.58 pJ against 7 pJ.
     - serious
     - Smaller periphery, output latch and precharge devices.
     - Own row ``read_energy_rising``, ``read_energy``

2 Runs outside CI
=================

The checks below were run once and are not repeated in CI.
Each was a ``signoff sim`` run of the bench named, on the schematic, on
2026-12-24. The standby currents at t and 2t and the ff_hot currents
come from the cells after the periphery leakage fix (failures, entry
2.2). Every other check ran on the cells before that fix. The fix
touched only the sense amplifier and the write driver, which the hold
bench does not contain and which do not drive the footer line or the
wordlines. The DR6 pair was repeated on the drawn slice, as its row
states.

.. list-table:: Review checks run outside CI
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - Check
     - Result
   * - DR1
     - Footer on (``awake`` at vdd): bench figure against the forced-node
       largest square of the same sample, within 5 mV
     - Missed as written. The forced-node squares read 6 to 42 mV above
       the bench, because forcing a node drives up to 50 mV onto
       ``vgnd`` through the footer's on-resistance. With ``vgnd`` tied to
       ``vss`` in both, they agree within 0.75 mV at all five corners and
       within 1.43 mV over 10 samples at tt and ss_cold.
   * - DR1
     - Footer-width sweep at tt, footer off
     - Margin rises with width: 252.6, 278.3, 312.0, 329.7, 346.9, 363.5
       and 381.8 mV for 0.42, 1, 2, 4, 8, 16 and 32 um.
   * - DR1
     - gmin 1e-18 against 1e-19 S
     - ``snm_mv`` moves by 1.3 mV or less, ``vgnd_mv`` by 1.3% or less;
       ``core_leakage_na`` by 0.005% or less.
   * - DR2
     - Standby current at t and 2t (5 s and 10 s)
     - Within 0.07% at every corner (tt 0.0248 nA, ss_cold 0.00126 nA).
   * - DR2
     - ``vgnd`` at the wake edge against the hold bench's balance at
       ss_cold
     - 680.7 mV after 10 s of standby against 727.9 mV, 94%. After 1 s it
       was 577 mV (79%), which is why standby is now held for 10 s.
   * - DR2
     - Footer left on in the standby bench
     - ``core_leakage_na`` rose from 0.091 to 0.375 nA at tt (cells before
       the periphery fix). The planted fault itself is not built yet.
   * - DR4
     - Wake bench at ss_cold, sf_cold and fs_hot: ``awake`` at 90% at the
       last footer, ``vgnd`` under 50 mV, wordline at 50%, from the wake
       edge
     - ss_cold 1.13, 1.18 and 2.40 ns; sf_cold 1.05, 1.03 and 2.17 ns;
       fs_hot 0.74 ns, ``vgnd`` already 37 mV, 1.68 ns. The wordline opens
       last at every corner, with ``vgnd`` at 0.8 mV or less.
   * - DR5
     - Fixture buffers doubled, all five corners
     - ``fixture_na`` doubles, ``core_leakage_na`` moves by 0.1% or less.
       At ff_hot the core draws 2.54 nA and the fixture 3.44 nA.
   * - DR6
     - Smallest split at ``sae`` of column 0 at ss_cold, no mismatch,
       column bench against function bench
     - First made near saturation, 1461.1 mV against 1464.6 mV. Repeated
       with the replica timing and the drawn slice: the column bench read
       252.1 mV against 227.4 mV, 25 mV optimistic, because its linear
       load on ``sae`` (6.0 fF a column, measured at tt) moved the edge's
       mid-point 35 ps late and its wordline charge (2.9 fF) was too
       large at ss_cold. After the amplifier's offset repair the function
       bench reads 259.0 mV for column 0 (run CI-4), and the column bench
       with 5.5 fF on ``sae`` and 2.8 fF on each wordline, per column,
       reads 258.8 mV, 0.2 mV apart.
   * - DR8
     - Footer-width sweep at ss_cold
     - ``vgnd`` never runs away: 633 mV at 32 um to 775 mV at 0.42 um,
       780 mV without a footer; the margin stays between 263 and 330 mV.
       The hold margin does not bind the footer in this kit, so the
       footer (4 um in two 2 um fingers) is sized for ``vgnd`` during an
       access instead.

The mid-write reset of DR12 and DR13 runs in CI as the ``reset`` bench at
fs_hot, and is not repeated here.

3 Changes to the plan
=====================

Two blocks now differ from the architecture. The dummy row carries
four dummy cells, a quarter row, on a driver of its own whose nfet is
0.21 of a wordline driver's, decoded by one predecoder output of its
own, where the architecture has a row decoded and loaded like a real
one. Against a full row it saves about 0.3 pJ of a read (0.25 pJ at half
a row, 0.06 pJ more at a quarter). The write driver's
cross-coupled restore pair sits on a rail that a pfet cuts outside
writes. Its gate comes from a ``write_en`` inverter in each slice,
whose pull-down is two L = 0.5 um nfets in series, so the pair draws
nothing in reads and the inverter leaks 3.4 pA at ff_hot.

Both changes were reviewed on 2026-12-25 by a reviewer who had no part
in them and got the specification, the architecture and the two
changes. The reviewer ran the ``function`` bench at ff_hot, fs_hot,
ss_cold and sf_cold and the ``standby`` bench at ff_hot with ``signoff
sim`` on commit d401ee1, and worked the other cases by reading. tt was
not run. The cases and their results are listed below.

.. list-table:: Review of the plan changes
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Case
     - Severity
     - Result or fix
     - Test
   * - C1
     - Restore pair in a read. The rail only shares charge with the high
       bitline, since the pfet on the low bitline has its gate on the
       high one. In the standby bench's last read at ff_hot the rail
       dipped to 1.40 V and was back at 1.90 V 10 ns later.
     - none
     - No path from ``vdd`` in a read (simulated).
     - ``energy`` bench split (bitlines)
   * - C2
     - End of a write. ``write_en`` falls with ``wl_en``, so the rail is
       cut before ``pre_n`` falls, 262 ps (ff_hot) to 710 ps (sf_cold)
       after the last wordline is down to 10%.
     - none
     - Precharge and the pair both pull up and can't fight.
     - Own row ``precharge_after_wordline``
   * - C3
     - Sleep edge and standby. The rail, ``write_en_n`` and both
       bitlines sat at 1.98 V from 1 ms to 10 s at ff_hot, so only the
       inverter's two nfets see the full supply.
     - none
     - Core leakage 2.39 nA at ff_hot (simulated).
     - ``standby`` bench
   * - C4
     - Reset in mid-write. ``rst_n`` ends ``write_en`` at once, and the
       rail is cut with it.
     - none
     - Worked by reading only.
     - ``reset`` bench at fs_hot
   * - C5
     - ``wl_far`` against the last real wordline in writes, where it
       alone holds precharge off. It lags by 62 to 112 ps at half the
       supply at the four corners run.
     - none
     - ``precharge_overlap_ns`` is 0 at every corner run.
     - Own row ``precharge_after_wordline``
   * - C6
     - ``wl_far`` in reads. It can cross half the supply up to 5 ps
       before the real wordline at sf_cold, against the dummy driver's
       comment, which claimed a lag in every cycle.
     - minor
     - No harm, because ``pre_n`` also waits for ``sae`` to fall, 3.5 to
       4.0 ns later. The comment now states the lag for writes only.
     - ``precharge_after_sae`` and ``precharge_after_wordline`` rows
   * - C7
     - The function bench steps 66 to 120 ps near the wordline edges, about
       the size of the lag in C5, so a shrinking margin would show only
       once it went negative.
     - minor
     - Not changed. A finer step would add CPU time that the CI budget
       does not leave, and the overlap row still fails on any overlap.
     - Own row ``precharge_after_wordline``
   * - C8
     - The dummy select line carries about 14 fF against 18 to 20 fF on
       a real predecode line, and neither carries wire load, so wire
       delay on the real lines would come out of the lag of C5.
     - minor
     - Not changed. ``pre_n`` follows the last wordline by at least
       262 ps, which covers such a delay (worked by estimate).
     - Own row ``precharge_after_wordline``

The quarter row, its own decode and the resized predecoders, wordline
drivers and sae driver were reviewed on 2026-12-26 by a reviewer who
had no part in them and got the specification, the architecture and
the change. The reviewer ran the ``function`` bench at all five corners
on the change with the sae driver at 9 um, reran the first 300 ns at
sf_cold with 20 ps timepoints around every edge, the wake bench at
ss_cold with more nodes saved, and 28 mismatch samples of the dummy row
against a real row at ff_hot, and worked the rest by reading. C11 was
then mended, and its fine-step rerun was not repeated on the mended
design.

.. list-table:: Review of the quarter dummy row
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Case
     - Severity
     - Result or fix
     - Test
   * - C9
     - Writes. ``wl_far`` falls after the last real wordline by 98 to
       233 ps at half the supply over the five corners, and ``pre_n``
       falls 364 ps (ff_hot) to 1040 ps (ss_cold) after the wordline is
       down to 10%.
     - none
     - Holds, with more lag than the half row's 62 to 112 ps.
     - Own row ``precharge_after_wordline``
   * - C10
     - Reads. ``wl_far`` now lags the real wordline by at least 82 ps,
       against the dummy driver's comment, which said it could fall a
       few ps early.
     - minor
     - No harm. The comment now gives the lag for both accesses.
     - Rows ``precharge_after_sae`` and ``precharge_after_wordline``
   * - C11
     - Split at ``sae`` at sf_cold. With the amplifier's lighter ``sae``
       line and the 9 um driver the function bench gave 52 mV against
       60 mV, and 28 mV with 20 ps timepoints. The bench's 100 to 120 ps
       steps overstate the split by about 25 mV there.
     - serious
     - The sae driver's pfet is 8/0.25 um and the amplifier's tail is
       back at 2/0.25 um, which gives 103 mV in the function bench. The
       coarse step of the bench is not changed.
     - Own row ``split_at_sae_smallest``
   * - C12
     - The replica wordline reaches 10% at sf_cold with ``pre_n`` at 83
       to 85% of the supply.
     - none
     - Holds. No row watches it, so a slower precharge gate (failure
       7.20) would pass every row.
     - Not covered
   * - C13
     - Wake edge at ss_cold. ``wl_en`` rises 90 ps before ``pre_n``, so
       the replica wordline reaches 10% with ``pre_n`` at 68%.
     - minor
     - Safe, because the replica bitline then falls later and ``sae``
       comes later. sf_cold was not run at the wake edge.
     - ``wake`` bench at ss_cold
   * - C14
     - No pfet shorter than 0.25 um sits off under the full supply in
       standby in the changed blocks. The pin current at ss_cold is
       42 pA.
     - none
     - Holds.
     - ``standby`` and ``wake`` benches
   * - C15
     - Mismatch of the 0.42 um dummy nfet and the four dummy cells. The
       lag at ff_hot is 114 ps with a sigma of 12 ps over 28 samples.
     - none
     - Holds, about 8 sigma in the macro.
     - This run only
   * - C16
     - ``make -j`` ran the netlist script three times at once, which
       can leave a cut netlist.
     - minor
     - The three netlists are a grouped target.
     - None

