.. ----------------------------------------------------------------------
.. crossings.rst   shortest benches at the crossings of the ranges
.. ----------------------------------------------------------------------

=========
Crossings
=========

1 Runs
======

The column, hold, standby and offset benches were run once, without
mismatch, at the four crossings of the specification's ranges below. The
run was ``make crossings CROSSINGS_JOBS=5`` at commit 180f6b0 on
2026-12-25, with the amplifier of read energy attempt 5 and the write
driver's restore pair held to writes, which calls
``scripts/crossings.py``. That script runs ``signoff sim`` on a
configuration that includes ``signoff/bausteinsram.toml`` and adds the
crossings as corners, five runs at a time, one ngspice thread each. The
slice was the drawn one, as extracted. The 16 runs took 1 min 44 s. CI
does not repeat them. The first run of the record, at commit 2f5a400 on
2026-12-24 with the amplifier of run CI-9, is described in section 3.

The crossings are listed below.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistance and capacitance
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high

2 Results
=========

The main figures of each run are listed below. The offset is the flip
point with the output latch preset to 0 and to 1.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Bench
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Column: bit errors
     - 0
     - 0
     - 0
     - 0
   * - Column: smallest split at ``sae`` (mV)
     - 396.9
     - 315.2
     - 250.8
     - 374.1
   * - Hold: SNM (mV)
     - 323.0
     - 334.4
     - 287.3
     - 368.0
   * - Hold: ``vgnd`` (mV)
     - 1060
     - 65
     - 721
     - 106
   * - Standby: lost bits, latch errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Standby: core leakage, 16 slices (nA)
     - withheld, see below
     - 2.11
     - withheld, see below
     - 2.39
   * - Standby: reduction by the footers
     - withheld
     - 1.46
     - withheld
     - 1.62
   * - Offset (mV)
     - -0.63, 0.63
     - -0.63, 0.63
     - -0.63, 0.63
     - -1.90, 0.63
   * - Offset: decision time (ps)
     - 593
     - 791
     - 1016
     - 538

Every row held at the corner that a crossing comes from is met there.
The offset resolution of the search is 1.25 mV, so every flip point
above lies within two steps of zero. ``make crossings`` exits with an
error, because the standby rows have no value at the two cold crossings
(3.2 and 3.3) and the stretch row of the reduction misses at the hot
ones (3.4).

3 Cases examined
================

3.1 Bits counted as lost at ss, 1.98 V, -40 C
   In the first run of the crossings, on the schematic slice, the standby
   bench withheld its leakage at ss_cold_1v98 because all 16 footered
   bits counted as lost. ``vgnd`` had risen to 1.04 V and each cell held
   its data across the 0.94 V left to it, while the bench required a
   split of half of ``vdd``. This was the bench's criterion, not the
   design. A bit now counts as lost when its split is under half of its
   own supply, ``vdd - vgnd``, and the crossing gives 0 lost bits.

3.2 Standby leakage withheld at ss, 1.62 V, -40 C
   The standby bench withholds its figures unless the current at 10 s
   lies within 5% of the one at 5 s. At ss_cold_rc_low the slice drew
   5.2 fA at 5 s and 0.5 fA at 10 s, of opposite sign, while ``vgnd``
   was still rising at 652 mV. The footered current there is below the
   charging current of the slice's own capacitance, so the 5% test can't
   be met in 10 s. Every bit and both output latches held. No standby row
   is held at ss_cold, the tt and ff_hot rows are met at their own
   corners, and the hold bench gives 287 mV of SNM at this crossing.

3.3 Standby leakage withheld at ss, 1.98 V, -40 C
   With the amplifier of read energy attempt 5, whose input pair's
   drains and tail float in standby, the standby bench at ss_cold_1v98
   also withheld its figure: the current at 10 s lay 52% from the one at
   5 s, at about 0.2 fA a slice, while ``vgnd`` rose to 1005 mV. Every
   bit and both output latches held. As in 3.2, no standby row is held
   at a cold corner.

3.4 Footer reduction at the hot crossings
   The stretch row for the reduction by the footers is held at tt only
   (15.4 there in run CI-11). At 85 C with fast devices the footer settles
   ``vgnd`` at 56 to 90 mV, so the array's off devices gain little and the
   reduction is 1.46 to 1.62. This is the known limit of one footer per column at
   hot corners, and the ff_hot leakage row (500 nA) is met with 2.1 to
   2.4 nA.
