.. ----------------------------------------------------------------------
.. sense_kickback-2.rst   amplifier kickback, second attempt
.. ----------------------------------------------------------------------

==================================
Amplifier kickback, attempt 2 of 3
==================================

Change
   The latch-type amplifier with its tail kept, without the precharge of
   the input pair's drains (candidate C2 of read energy attempt 4), and
   a weaker tail.

Result
   The amplifier alone at tt (``scripts/sense_alone.py``, 2026-12-25)
   kicked the bitlines by 487 mV with the tail of run CI-9 (2/0.25 um),
   487 mV at 0.84/0.25 um, 465 mV at 0.42/0.5 um and 394 mV at
   0.42/1 um. The weakest tail slowed ``sae`` to ``dout`` from 0.77 to
   1.9 ns. Once the latch has decided, the tail still reaches ground and
   the pair's whole channel forms, so a weak tail only slows the
   kickback. The tail stays at 2/0.25 um.
