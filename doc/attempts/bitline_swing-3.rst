.. ----------------------------------------------------------------------
.. bitline_swing-3.rst   read bitline swing, third attempt
.. ----------------------------------------------------------------------

==================================
Read bitline swing, attempt 3 of 3
==================================

Change
   The amplifier without the precharge of its input pair's drains and
   with a pair of 2 um2 a device, on the timing of attempt 1 (amplifier
   kickback, attempts 2 and 3).

Result
   The lowest bitline of a read column at tt was 547 mV on the extracted
   slices (``signoff sim signoff/bausteinsram.toml function --corner tt``,
   2026-12-25, before the dummy row change).

Analysis
   The low bitline ends about the split at ``sae`` (320 to 380 mV at tt),
   the read cell's pull while the wordline closes (about 0.4 V) and the
   kickback (about 0.48 V) below the supply. The kickback is set by the
   offset rows through the pair's area (amplifier kickback, attempt 3),
   and a faster close costs more energy elsewhere than it saves in the
   bitlines (attempt 2). The row stays open with its best figure,
   606.5 mV at tt on the extracted slices in run CI-13, with the write
   driver's restore pair.
