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
specification. Every finding below was worked by reading and arithmetic.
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

2 Runs outside CI
=================

The checks below were run once and are not repeated in CI.
