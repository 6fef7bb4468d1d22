.. ----------------------------------------------------------------------
.. ci_time-1.rst   time of a whole CI run, first attempt
.. ----------------------------------------------------------------------

=================================
CI run time, attempt 1 of 3
=================================

Aim
   The specification aims at a whole ``.ci/run`` within 30 minutes on
   8 cores.

Starting point
   Run CI-3 took 32 min 42 s of wall time. The function bench took 23 to
   25 minutes at sf_cold on a loaded machine (failure 4.4).

Changes
   - KLU and a 2 ns print step in the macro and column decks (commit
     a9cbb1d). A column run at tt went from 102 s to 77 s, with the same
     errors and a split within 1.1 mV (``signoff sim`` runs).
   - The offset bench at 20 ps steps in place of 10 ps, which gave the
     same flip points at ss_cold and sf_cold in half the time, and a
     second search that starts from the first search's last bracket
     (commit 8ad8e9f): five runs at ss_cold took 38 s in place of 51 s,
     and five at sf_cold 35 s in place of 60 s, with the same figures
     (``signoff sim`` runs).

Result
   Run CI-6, on an idle machine, took 33 min 21 s and 211 CPU-minutes,
   with more work than CI-3: the drawn slice simulated as extracted, the
   model, flow and offset benches, and the planted faults. The 50
   mismatch runs of the column bench took 96 of the 211 CPU-minutes and
   the function bench 48. Missed by 3 min 21 s.
