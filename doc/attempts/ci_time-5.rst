.. ----------------------------------------------------------------------
.. ci_time-5.rst   time of a whole CI run, fifth attempt
.. ----------------------------------------------------------------------

===========================
CI run time, attempt 5
===========================

Starting point
   Run CI-12 took 24 min 43 s on 8 cores and its runs summed to 154.6
   core-minutes, against the budget of 150 core-minutes for a CI machine
   of two cores (attempt 4). The planted amplifier fault reran the 100
   mismatch runs of the offset rows (12.1 core-minutes in run CI-11).

Change
   The planted amplifier fault is aimed at an own row of its own,
   ``sense_offset_nominal``: the offset testbench without mismatch at
   ss_cold and sf_cold, within 5 mV, a quarter of the 20 mV offset
   budget. The design gives -0.63 mV at both corners, on the search's
   1.25 mV grid. In a patched copy the slip gave 10.9 and 12.2 mV there
   (``signoff sim`` on 2026-12-25), and it still fails the 100-run
   ``sense_offset`` row (29.6 mV at sf_cold in run CI-11).

   The function bench takes the column bench's node and current
   tolerances of 1 mV and 10 nA. A run at tt went from 7.2 to 6.1
   minutes, two runs at once, with the same errors, ``dout`` moves and
   overlaps. The splits at ``sae`` moved by 3.8 and 10.6 mV, and the
   largest inequality at a rising edge rose from 0.09 to 0.36 mV against
   its 10 mV limit.

Result
   Run CI-13, on commit 396add5 with the write driver's restore pair,
   took 21 min 27 s on 8 cores, and its runs summed to 143.7
   core-minutes, each run folder counted from its first file to its
   last: column 62.3, function 34.9, offset 14.4 (102 runs), hold 7.2,
   the three model-bench faults and the logic fault 6.6, wake 5.7,
   model 3.8, reset 3.7, read 1.5, flow 1.3, energy 1.3, the amplifier
   fault 0.3 and the standby benches of both configurations 0.6. The
   budget is met with 6.3 core-minutes to spare.
