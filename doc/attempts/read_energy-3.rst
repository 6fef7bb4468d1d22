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

Analysis after the third attempt
   The amplifier was then simulated alone at tt by hand in ngspice (kit
   models, 35 fF on each bitline precharged by a kit pfet, a 300 mV
   split drawn by a current source, ``sae`` and the precharge from kit
   buffers, ``dout`` into 10 fF and a kit inverter), with each group of
   devices on a supply source of its own. The committed amplifier takes
   345 fJ a decision, averaged over a rising and a falling ``dout``,
   which matches the 5.7 pJ of the macro's breakdown for 16 amplifiers.

   .. list-table:: Amplifier alone, tt, decision with ``dout`` falling
      :header-rows: 1

      * - Variant
        - Latch and input (fJ)
        - Output latch (fJ)
        - ``sae`` to ``dout`` (ps)
      * - As committed, input pair 6/0.5 um
        - 235
        - 67
        - 554
      * - Input pair 3/0.5 um
        - 173
        - 67
        -
      * - Input pair 2/0.15 um
        - 130
        - 67
        -
      * - No precharge on the input pair's drains
        - 212
        - 67
        -
      * - n latch 1.5/0.5 um
        - 213
        - 67
        -
      * - Input pair grounded, ``sae`` switches 6/0.15 um above it
        - 118
        - 76
        - 626

   The latch-type amplifier spends about 40 fJ for every um2 of one
   input device, because the tail swings the pair's channel charge on
   each decision, and the pair's area goes with the inverse square of
   the offset. A pair with grounded sources and switched drains keeps
   its channel charge and saves about 100 fJ a decision, but its two
   switches add about 11 fF a column to ``sae``, which costs 0.57 pJ
   of the 1.6 pJ that the 16 amplifiers save, and it slows the decision
   by 70 ps. Summed with the cuts listed above that were not made, the
   estimate lands between 6.8 and 7.5 pJ, and it needs a new amplifier,
   its layout, and the offset, function, column and crossing runs again.
   The row therefore stays open with its best figure.
