.. ----------------------------------------------------------------------
.. ci_time-4.rst   time of a whole CI run, fourth attempt
.. ----------------------------------------------------------------------

===========================
CI run time, attempt 4
===========================

Starting point
   A review run of the landed macro summed to about 210 core-minutes
   with the model and the faults (column 100, function 50, the planted
   amplifier fault 19), against the budget of 150 core-minutes for a CI
   machine of two cores.

Change
   One reset cycle in place of two in the function, column and reset
   stimulus, node and current tolerances of 1e-3 V and 1e-8 A in the
   column bench, a 20 ms step limit and no idle cycle after the read in
   the wake bench, and, with the new amplifier, a faster read. In
   ``signoff sim`` runs one at a time a nominal column run at ss_cold
   went from 104 to 82 CPU-seconds with the split within 12 mV, and the
   function bench at tt from 535 to 458 CPU-seconds with every figure
   within 0.02 mV and 3.2 ps.

Result
   Run CI-11 took 25 min 21 s on 8 cores, and its runs summed to 159.4
   core-minutes: column 63.4, function 41.3, offset 12.0, the planted
   amplifier fault 12.1, hold 6.3, model 6.0, wake 5.3, reset 3.6, the
   planted model faults 5.5 and the rest 3.9. Run CI-12, with the model
   bench's KLU retry ahead of the long one (commit aaf5d02), took
   24 min 43 s and 154.6 core-minutes, the model bench 3.2 of them.

Tried and not kept
   A relative tolerance of 2e-3 in the column bench saved 40% and moved
   the split at ``sae`` by 40 mV, ``trtol=20`` saved 26% and moved it by
   75 mV, and ``chgtol=1e-13`` saved 28% and moved it by 66 mV, each at
   ss_cold without mismatch. The split is read within about 30 mV
   (failure 6.4), so none was kept. The gear method was slower.

Analysis
   The column and function benches take two thirds of the sum, and both
   run the full checkerboard and inverse pattern of 64 accesses that
   the specification asks for, so their cycle count cannot fall. The
   offset row reruns for the planted amplifier fault, which must still
   be caught by that row. The row stays open with its best figure.
