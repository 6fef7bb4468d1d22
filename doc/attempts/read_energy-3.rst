.. ----------------------------------------------------------------------
.. read_energy-3.rst   read energy, third attempt
.. ----------------------------------------------------------------------

=============================
Read energy, attempt 3 of 3
=============================

Change
   Attempt 2 with both keepers at W = 0.42 um and L = 0.5 um.

Result
   8.50 pJ, with a footer reduction of 11.9 and a core leakage of
   0.0235 nA at tt (against 0.0180 nA), and a read access of 4.30 ns at
   ss_cold (against 3.46 ns). The function bench passed at tt, ss_cold,
   ff_hot and fs_hot. The sf_cold run, the offset over 50 samples and
   the reset and hold benches were not repeated on this design.

Why it fell short, and why it was not adopted
   It still misses 7 pJ by 1.5 pJ, and it costs 24% more read access and
   30% more core leakage, so the macro keeps the design of run CI-5.
   The input pair's gate charge sets most of the remainder, and its area
   is set by the offset. Further cuts that were estimated and not made:
   precharge held off until ``sae`` falls (0.35 pJ, measured once by a
   hand edit of the deck), a lighter dummy row with its own driver
   (about 0.25 pJ), data latches gated by ``we`` (about 0.2 pJ), and an
   amplifier that isolates its inputs from the bitlines once it decides.

All three attempts were made with ``signoff sim`` in a copy of the tree
on 2026-12-24, with the extracted slice rebuilt by ``make gds`` and its
configuration passing each time.
