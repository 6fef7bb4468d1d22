.. ----------------------------------------------------------------------
.. sense_kickback-1.rst   amplifier kickback, first attempt
.. ----------------------------------------------------------------------

==================================
Amplifier kickback, attempt 1 of 3
==================================

Starting point
   The latch-type amplifier of run CI-9 drops the high bitline by about
   0.5 V after ``sae`` rises (review finding DR23), against the 50 mV of
   the own row ``sense_kickback``. Its input pair (6/0.5 um) sits on a
   tail switch. Before ``sae`` the tail floats about a threshold below
   the bitlines, and once the latch has decided the tail reaches ground
   and the whole channel of the pair forms, drawing its charge from the
   bitlines through the gates.

Change
   An input pair with grounded sources and drains switched onto the
   latch by ``sae``, so that the pair's channel stays formed through the
   read (candidates A1 to A6 of read energy attempt 4).

Result
   The amplifier alone (``make sense-alone``) at tt kicked the bitlines
   by 17 mV (A6), but at ss_cold 46 of 50 mismatch samples of the offset
   testbench fell outside its 80 mV bounds. The pair works in triode at
   about 1 V of overdrive, so a split changes its conductance by a few
   percent only, less than the mismatch of the latch behind it (failure
   7.5). The topology was dropped.
