.. ----------------------------------------------------------------------
.. ci_time-3.rst   time of a whole CI run, third attempt
.. ----------------------------------------------------------------------

=================================
CI run time, attempt 3 of 3
=================================

Starting point
   Run CI-8: 39 min 30 s, of which 31.7 minutes went to the spec check
   and 7.3 minutes to the fault check (attempt 2).

Change
   Device bypass in the function bench (commit a4e9bc9). In ``signoff
   sim`` runs with five runs at once, the five corners took 8.4, 9.3,
   8.2, 7.6 and 13.3 minutes (tt, ss_cold, ff_hot, fs_hot, sf_cold),
   against 12.3, 14.0, 11.7, 10.7 and 20.7 minutes in CI-8, with the
   same errors, ``dout`` moves and overlaps. The splits at ``sae`` moved
   by up to 29 mV, within the resolution of their reading (failure 6.4).

Result
   Run CI-9, on an idle machine, took 30 min 2 s: 23 min 29 s for the
   spec check, which used 175 CPU-minutes (column 92.6, function 45.1),
   and 6 min 14 s for the fault check. Missed by 2 s.

   Run CI-10, on commit d722d0e, which differs from a4e9bc9 in documents
   and the wording of one message, gave the same figures and took
   36 min 51 s: 26 min 31 s for the spec check (194 CPU-minutes) and
   9 min 49 s for the fault check.

Analysis
   The fault check gives each of the three faults a fixed share of
   8 // 3 = 2 cores. The amplifier fault reruns the offset row at
   ss_cold and sf_cold with 50 samples each, 12.3 CPU-minutes, which
   ran two at a time for 6.2 minutes, while the model and logic faults
   were done after 2 minutes and left their cores idle. The sign-off
   command is not the project's to change. The offset bench's second
   search already starts from the first one's last bracket, and fewer
   samples or a coarser grid than 1.25 mV would cut coverage that the
   specification asks for. The same benches also ran at different
   speeds from one machine start to the next: the column samples, the
   same in CI-8 and CI-9, summed to 120 and 92.6 CPU-minutes. The aim
   is therefore met or missed by the machine more than by the design,
   and the row stays open with its best figure, 30 min 2 s.
