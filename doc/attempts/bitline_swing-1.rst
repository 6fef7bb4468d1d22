.. ----------------------------------------------------------------------
.. bitline_swing-1.rst   read bitline swing, first attempt
.. ----------------------------------------------------------------------

==================================
Read bitline swing, attempt 1 of 3
==================================

Starting point
   The read wordline stayed open 1.2 ns after ``sae`` (review finding
   DR22), and the low bitline fell to 0.15 V on every read at tt,
   against the floor of 1.0 V of the own row ``bitline_swing``.

Change
   ``sae`` ends the read's ``wl_en`` through one nor gate of the
   sequencer, the decoder's pull-downs are wider, and precharge waits for
   ``sae`` to fall (commit f4d28a4).

Result
   The wordline falls through half the supply 0.48 ns after ``sae`` at
   tt. The lowest bitline of a read column rose to 564 mV at tt, 425 mV
   at ss_cold, 474 mV at sf_cold, 557 mV at fs_hot and 631 mV at ff_hot
   (``signoff sim ... function`` at each corner, extracted slices, with
   the amplifier of run CI-9). Most of what is left is the amplifier's
   kickback on the high bitline and the read cell's pull on the low one
   while the wordline closes.
