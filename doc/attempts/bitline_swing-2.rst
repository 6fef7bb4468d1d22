.. ----------------------------------------------------------------------
.. bitline_swing-2.rst   read bitline swing, second attempt
.. ----------------------------------------------------------------------

==================================
Read bitline swing, attempt 2 of 3
==================================

Change
   A faster close of the read wordline after ``sae``: in one variant the
   predecoder's NAND pfets at 1 um, the wordline driver's select pfets at
   1.5 um and its nfet at 4 um, in another the driver's nfet alone at
   4 um, each on the design of attempt 1.

Result
   The first variant closed the wordline 0.41 ns after ``sae`` at tt and
   raised the lowest bitline to 601.6 mV, but read energy rose to
   9.31 pJ against 9.25 pJ and access at ss_cold to 3.59 ns against
   3.49 ns. With the lighter dummy row in place it closed in 385 ps and
   saved 0.09 pJ in the bitlines, but ``sae`` fired 82 ps later and the
   amplifiers, decoder and sequencer took 0.26 pJ more. The driver's
   nfet alone saved 0.03 pJ in the bitlines for 0.06 pJ more in all.
   None was kept (``signoff sim ... energy`` and ``function`` at tt on
   2026-12-25, in uncommitted copies).
