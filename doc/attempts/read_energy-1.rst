.. ----------------------------------------------------------------------
.. read_energy-1.rst   read energy, first attempt
.. ----------------------------------------------------------------------

=============================
Read energy, attempt 1 of 3
=============================

Starting point
   10.39 pJ at tt (run CI-4, extracted slices) against the 7 pJ limit.
   The schematic slice, without wire, gave 8.56 pJ, so the drawn wire
   adds 1.83 pJ.

Breakdown
   The energy run's ``vdd`` was split into one ammeter per block in a
   copy of the macro deck. The blocks add up to the total within
   0.001 pJ.

   .. list-table:: Read energy by block, tt, every bit flipping
      :header-rows: 1

      * - Block
        - pJ
      * - Sense amplifiers, recharge of the latch nodes after ``sae`` falls
        - 2.94
      * - Sense amplifiers, output latch
        - 1.56
      * - Bitlines, precharge 0.71 and write-driver restore 0.77
        - 1.48
      * - Sense amplifiers, latch 0.45, output driver 0.44, buffers 0.28
        - 1.17
      * - Sequencer (``pre_n`` 0.29, ``wl_en`` 0.19, data latches 0.21)
        - 1.09
      * - ``sae`` driver and line
        - 0.83
      * - Real row, wordline 0.32 and decode 0.28
        - 0.60
      * - Dummy row and its predecoder
        - 0.50
      * - Replica row and bitline
        - 0.21

Change
   Input pair W 6 to 4 um, n latch W 3 to 2 um, keeper pfet 2 to 1 um,
   output driver 2/1.5 to 1/1 um.

Result
   9.01 pJ. Offset 17.5 mV at ss_cold (50 samples), within 20 mV.

Why it fell short
   The input pair pulls both bitlines down by about 0.45 V through its
   gate capacitance when ``sae`` rises, and that charge is returned
   after ``sae`` falls. Its area is set by the 20 mV offset limit.
