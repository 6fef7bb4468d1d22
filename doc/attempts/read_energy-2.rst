.. ----------------------------------------------------------------------
.. read_energy-2.rst   read energy, second attempt
.. ----------------------------------------------------------------------

=============================
Read energy, attempt 2 of 3
=============================

Change
   Attempt 1, and the output latch's keeper pfets at 0.42/0.25 um so
   that they no longer fight the set and reset devices on each flip
   (about 95 fJ a flip), ``Xout_p`` at 0.84 um, the wordline driver's
   select pfets and the predecoder's nand pfets at L = 0.15 um and the
   driver's pull-down at W = 2 um, so that the wordline closes about
   0.4 ns sooner after ``sae``.

Result
   8.52 pJ. Function bench without errors at all five corners, column
   bench at ss_cold without errors, offset 18.8 mV at sf_cold, read
   access 3.67 ns at ss_cold.

Why it fell short
   The remaining cost is mostly the input pair. The 0.42 um keepers also
   leak 4.8 pA against 1.8 pA, which took the footer reduction at tt to
   5.0 against the stretch goal of 10.
