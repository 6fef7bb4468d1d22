.. ----------------------------------------------------------------------
.. ci_time-2.rst   time of a whole CI run, second attempt
.. ----------------------------------------------------------------------

=================================
CI run time, attempt 2 of 3
=================================

Starting point
   Run CI-6: 33 min 21 s and 211 CPU-minutes (attempt 1).

Changes
   - Device bypass in the column bench (commit 38b7c3e). Three samples
     at ss_cold went from 122 to 135 s of CPU to 77 to 93 s, with the
     same errors; the smallest split moved by 0.3 to 8.3 mV.
   - KLU in the wake bench (commit ff9ce92): 545 s to 150 s of CPU at
     ss_cold, about 226 s to 136 s at tt and ff_hot.
   - Device bypass in the reset bench (commit 5be36bc): 269 s to 214 s
     of CPU at fs_hot, with the same errors.
   - The model bench runs its access half at ss_cold only (commit
     5a5ee9b), where it is judged.

   The figures above come from ``signoff sim`` runs and hand runs of
   their decks with few other runs on the machine.

Result
   Run CI-8, on an idle machine, took 39 min 30 s: 31.7 minutes for the
   spec check, which used 238 CPU-minutes, and 7.3 minutes for the fault
   check. The same benches ran slower than in CI-6: the function bench,
   unchanged between the two runs, took 20.7 minutes at sf_cold against
   14.4 in CI-6, and a column sample took 2.4 minutes on average against
   77 to 93 s alone. The column bench's 50 samples used 120 CPU-minutes
   and the function bench 69. Missed by 9 min 30 s.

Analysis
   The 50 mismatch samples of the column are the specification's own
   row and cannot be cut, and the function bench must run the whole
   macro at five corners. With eight runs at once each run is slower
   than alone (failure 4.4), so the CPU-minutes of the spec check, over
   eight cores, set its wall time: 238 / 8 = 30 minutes in CI-8 before
   the fault check starts.
