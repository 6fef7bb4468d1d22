.. ----------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------

=============================
bausteinsram design failures
=============================

Each entry gives what failed, the cause and the fix.

1 Sequencer
===========

1.1 Wordline still open after reset
   ``wl_en`` stayed high 0.5 ns after ``rst_n`` fell in the gate-level
   bench, because reset reached the enables only through the run latch.
   ``rst_n`` now enters ``enable`` directly as well.

1.2 Write drivers on during precharge
   At tt ``write_en`` rose before ``pre_n`` (0.68 ns against 0.74 ns),
   because the order rested on gate delays under unequal loads. ``pre_n``
   is now an input of the ``write_en`` gate, and ``pre_n`` no longer takes
   ``write_en``, which would have closed a loop.

1.3 Netlister stopped on a tie cell
   The transistor count stopped on the ``res_generic_po`` resistors inside
   ``conb_1``. Only kit transistors are counted now.

2 Standby bench
===============

2.1 Trapezoidal ringing at long steps
   The first standby run at tt showed a current alternating by 3.8 uA
   from step to step and a ``vgnd`` that changed between runs, because
   the trapezoidal rule rings undamped at millisecond steps. The leakage
   and wake benches use ``method=gear``.

2.2 Footer reduction below ten at typical
   The footered slice leaked only 4.1 times less than the same slice
   without footers at tt, because about 80% of its current flows outside
   ``vgnd``: GIDL of the 0.42 um pfets in the sense amplifier's output
   latch, and the bitline paths through the write-driver stack and the
   sense-amplifier tail at L = 0.15 um. This is the stretch row and is
   listed as unmet.

3 Macro testbenches
===================

3.1 Macro run dominated by netlist expansion
   A 150 ns run of the macro took 8 minutes, of which 178 s went to
   ngspice's subcircuit and parameter expansion and most of the rest to
   a 20 ps step limit set by the ``.tran`` print step. The kit binds its
   binned models inside each device subcircuit, so expansion grows with
   the device count. The benches now use a 0.5 ns print step, which
   lets the truncation-error control choose the step.
