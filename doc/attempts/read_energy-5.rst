.. ----------------------------------------------------------------------
.. read_energy-5.rst   read energy, fifth attempt: the macro
.. ----------------------------------------------------------------------

===================================
Read energy, attempt 5: the macro
===================================

Starting point
   10.39 pJ at tt on the extracted slices (runs CI-5 to CI-10). The
   energy bench now gives every group of blocks a supply source of its
   own and prints the read's split by group, so each change below was
   measured on that split.

Changes
   The changes were made and measured in this order, each on the
   extracted slices with ``signoff sim signoff/bausteinsram.toml energy
   --corner tt`` on 2026-12-25.

   .. list-table:: Read energy at tt after each change
      :header-rows: 1

      * - Change
        - Read energy (pJ)
      * - Design of run CI-10
        - 10.39
      * - ``sae`` ends the read's wordline through one gate, precharge
          waits for ``sae`` to fall, data latches open only in writes
          (commit f4d28a4)
        - 9.25
      * - Write driver without its cross-coupled restore pair
          (commit c7bd072)
        - 8.88
      * - Amplifier without the precharge of its pair's drains, output
          latch without keeper fight, input pair at 2 um2 a device, slice
          redrawn (amplifier study in attempt 4)
        - 6.91
      * - Dummy row on a driver of its own at 0.42 of a wordline driver,
          with half a row of dummy cells (commit d342c33)
        - 6.71

Result
   6.71 pJ at tt, within the 7 pJ limit (commit 455ec52). The split by
   group is listed below.

   .. list-table:: Read energy by group, tt, every bit flipping
      :header-rows: 1

      * - Group
        - pJ
      * - Sense amplifiers
        - 2.07
      * - Output latches and drivers, with the ``dout`` loads
        - 1.15
      * - Bitline precharge
        - 0.87
      * - Sequencer and clock
        - 0.82
      * - Sense delay: replica detector, read gate, ``sae`` driver and line
        - 0.71
      * - Predecoders and wordline drivers
        - 0.61
      * - Replica bitline and dummy row
        - 0.48
      * - Cells and write drivers
        - 0.00

   The aim of 6 pJ was not reached. The amplifier's decision still
   costs 147 fJ alone at tt against an aim of 100 fJ, and its kickback
   (amplifier kickback, attempts 1 to 3) leaves the precharge to refill
   about 0.9 V a column over both bitlines, between two and three times
   the split at ``sae``.
