.. ----------------------------------------------------------------------
.. ci_time-6.rst   time of a whole CI run, sixth attempt
.. ----------------------------------------------------------------------

===========================
CI run time, attempt 6
===========================

Starting point
   Run CI-15, on commit 24f8f3f, took 37 min 24 s on 8 cores and its
   runs summed to 251.2 core-minutes, each run folder counted from its
   first file to its last: column 130.7 (50 samples, about 157 s a
   sample), function 53.7, offset 15.4, wake 8.4, hold 8.4, reset 5.7,
   flow 5.6, the planted pull-up and footer faults 5.0 and 4.5, model
   4.6, energy 3.1, read 2.1, the standby benches of both
   configurations 3.4, the planted amplifier fault 0.3. Run CI-13, on
   commit 396add5, summed to 143.7 core-minutes with a column sample of
   about 75 s.

Analysis
   Every figure below is from single ngspice runs on 2026-12-26, on the
   machine of run CI-15.

   - The column bench at tt without mismatch, on commit a9cbb1d, where
     its deck comment gives 77 s, took 213 s of wall time (``signoff sim
     signoff/bausteinsram.toml column --corner tt --samples 0``). On
     commit 14d1617 the same run took 147 s. At ss_cold, run side by
     side, commit 396add5 (the design of run CI-13) took 154 s and
     commit 14d1617 140 s. The present design is not slower than the
     design of run CI-13; the same work takes about twice as long on
     this machine as where the earlier figures were taken.
   - In the deck of CI-15's column sample 1 at ss_cold, ngspice's
     ``rusage`` gave 150 s in all: 36.6 s of subcircuit and parameter
     expansion and 10.0 s of parsing for the 959 kit devices with their
     mismatch parameters, 79.0 s of device evaluation and 17 s of matrix
     work over 6,925 timepoints. The sequencer's kit cells extracted
     from the kit's layouts and the same cells from the kit's netlists
     took 150 and 154 s.
   - Variants of that deck, six at once: mismatch off 152 s (against
     156 s for the deck itself in the same batch), reltol 2e-3 132 s,
     trtol 14 135 s, gear integration 200 s, chgtol 1e-15 207 s.

Change
   None. The looser tolerances would save about 15% of the column
   bench, far short of the 40% needed, and attempt 4 found that they
   move the split at ``sae`` by 40 to 66 mV. The 50 samples and the
   pattern are the specification's, and the sequencer, decoder and
   replica that the sample carries set the timing that the column is
   judged at.

Result
   Missed: 251.2 core-minutes against the budget of 150, and 37 min 24 s
   against the aim of 30 minutes, on this machine. Run CI-16, on commit
   653cc7a with the same benches, took 39 min 18 s and 263.3
   core-minutes. The row stays in
   ``signoff/pending`` as ``ci_time``.
