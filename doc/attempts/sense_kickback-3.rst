.. ----------------------------------------------------------------------
.. sense_kickback-3.rst   amplifier kickback, third attempt
.. ----------------------------------------------------------------------

==================================
Amplifier kickback, attempt 3 of 3
==================================

Change
   The input pair at 2 um2 a device (4/0.5 um) in place of 3 um2, the
   least area that keeps the offset rows: 3 sigma of -17.1 to 16.8 mV at
   ss_cold and -17.4 to 17.2 mV at sf_cold over 50 samples
   (``signoff sim ... offset --schematic``), against 20 mV.

Result
   The amplifier alone at tt kicked the bitlines by 380 mV, and the
   macro's function bench at tt by 482 mV on the extracted slices
   (``signoff sim signoff/bausteinsram.toml function --corner tt`` on
   2026-12-25, before the dummy row change).

Analysis
   The kickback of a latch-type amplifier with a switched tail is the
   pair's channel charge over the bitline, about Cox W L (Vbl - Vt)
   divided by the bitline's 30 to 35 fF. The offset rows set W L through
   the pair's mismatch, which falls as one over the root of the area, so
   a pair small enough to kick by 50 mV (about 0.2 um2) would spread by
   about three times the 20 mV allowed. A pair whose channel stays formed
   avoids the kickback but loses the gain that the offset needs (attempt
   1). The row stays open with its best figure, 459 mV at tt on the
   extracted slices in run CI-13, with the write driver's restore pair.

   Two other remedies were worked by arithmetic only and not simulated.
   A dummy device of the pair's size on each bitline, with its source and
   drain on ``sae``, would give back the same charge, but ``sae`` would
   then carry about 21 fC a device, some 1.2 pJ a read, against the
   0.25 pJ left under the 7 pJ limit at 6.75 pJ (run CI-13). Pfets that
   cut the pair's gates from the bitlines at ``sae`` would leave the
   bitlines still, but the pair would draw the same channel charge from
   its own gate nodes, so the energy moves rather than falls. The pfets
   would add about 0.16 pJ of ``sae`` load, and their charge injection
   an offset of its own.
