.. ----------------------------------------------------------------------
.. read_energy-6.rst   read energy, sixth attempt: the rising read
.. ----------------------------------------------------------------------

=========================================
Read energy, attempt 6: the rising read
=========================================

Starting point
   The energy testbench now also reads word 15 (0xFFFF) after word 0
   (0x0000), so that all 16 outputs and all four address bits rise, and
   the sequencer's kit cells are simulated as extracted from the kit's
   layouts with estimated wire loads. That read cost 7.58 pJ at tt, and
   7.60 pJ once the views' small capacitors were lumped (failure 7.15),
   against 7 pJ. The read of attempt 5 (8 outputs rise) cost 6.75 pJ in
   run CI-13.

Changes
   Every figure below is from ``signoff sim signoff/bausteinsram.toml
   energy --corner tt`` on 2026-12-26, on the extracted slices. The
   amplifier and the periphery were first changed and measured apart,
   each from 7.58 pJ.

   .. list-table:: Rising read at tt, sense amplifier
      :header-rows: 1

      * - Change
        - Rising read (pJ)
      * - Starting point
        - 7.58
      * - p latch pair 1/0.15 um (was 1/0.5), tail 1/0.18 um (was
          2/0.25), set buffer nfet and ``Xkeep_nc`` 0.42/0.15 um, ``Xset``
          0.84/0.18 um, ``Xkeep_pc`` 0.42/0.15 um, ``Xkeep_nf``
          0.84/0.25 um, slice redrawn
        - 7.06
      * - Tail at 1/0.15 um and ``Xset`` and ``Xkeep_nf`` at 0.84/0.15 um
          instead, not kept: the standby reduction fell to 11.0
        - 6.98

   .. list-table:: Rising read at tt, periphery
      :header-rows: 1

      * - Change
        - Rising read (pJ)
      * - Starting point
        - 7.58
      * - sae driver pfet 9/0.25 um (was 14/0.35)
        - 7.45
      * - Predecoder, wordline and dummy driver pfets at L = 0.25 um with
          the same drive
        - 7.38
      * - Dummy row of four cells on a driver nfet of 0.42 um
        - 7.32
      * - Dummy row decoded by one predecoder output of its own
        - 7.31
      * - Wordline driver selects and predecoder NAND4 devices sized to
          their lighter loads, sequencer's wordline gate at drive 1,
          predecoder output pfet and decode nfets sized so that the real
          wordline keeps its 0.5 ns behind the replica one at sf_cold
          (failure 7.19)
        - 7.10
      * - Precharge gate at drive 2, not kept: ``pre_n`` then rose only
          with the replica wordline at sf_cold (failure 7.20)
        - 7.28 (at that step)

   Together the two gave 6.63 pJ, but the smallest split at ``sae`` at
   sf_cold fell to 52 mV (failure 7.21), and the model bench no longer
   converged at ss_cold (failure 7.22). The steps that followed are
   listed below.

   .. list-table:: Rising read at tt, the two together
      :header-rows: 1

      * - Change
        - Rising read (pJ)
      * - Both, sae driver pfet at 6/0.25 um for the split
        - 6.65
      * - p latch back at 1/0.5 um and tail at 1/0.25 um, for the model
          bench at ss_cold, which still did not converge
        - 6.81
      * - Tail back at 2/0.25 um, the output latch's devices kept
        - 7.04
      * - sae driver pfet at 9/0.25 um, split at sf_cold 84 mV
        - 6.94
      * - sae driver pfet at 8/0.25 um (split 103 mV) and precharge
          pfets at 0.6 um (was 0.84)
        - 6.93

Result
   6.93 pJ at tt for the rising read and 5.97 pJ for the falling one,
   within the 7 pJ limit. The energy testbench's split between groups
   moves by a few tens of fJ with the time steps (failure 7.18), but its
   figure for one design is the same from run to run.

Listed misses
   At tt the function testbench gave a kickback of 467 mV and a lowest
   bitline of 685 mV. Against the figures of run CI-13 (459 and
   606.5 mV) the kickback is 1.7% worse and the lowest bitline better.
   Against the function testbench at tt with the extracted sequencer
   views and the design before these changes (423 and 601 mV), the
   kickback is 10.2% worse. The amplifier alone kicks 380 mV at tt in
   every variant above, so the rise comes with the slower ``sae`` edge.
