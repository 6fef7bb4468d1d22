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
   without footers at tt, because about 80% of its current flowed outside
   ``vgnd``. The largest part was GIDL of the 0.42 um pfets held off in
   the sense amplifier's output latch (about 1.5 pA each at tt, against
   0.15 pA for a 1 um device of the same length, since the kit bins
   them apart). The rest went down the bitlines through the write-driver
   enables and the sense-amplifier tail at L = 0.15 um. The latch pfets
   moved to W = 1 um, and the tail, the write enables and the output
   nfet to L = 0.25 um. The reduction is now 12.7 at tt.

2.3 Standby current still drifting at the cold corners
   After the periphery fix the slice leaks under 0.1 pA at ss_cold, so
   ``vgnd`` was still charging at 1 s and the current moved by 9%
   between 0.5 s and 1 s, which withholds the figures. Standby is now
   held for 10 s and read at 5 s and 10 s.

3 Hold bench
============

3.1 DC sweep past the upset was slow
   A ``.dc`` sweep of the noise voltage took 24 s once the cell had
   flipped, because every later point needed gmin stepping. The sweep
   was replaced, see 3.2.

3.2 DC sweep jumped between states at the cold corners
   At ss_cold the sweep gave 185 mV where a slow transient gives 270 mV,
   because Newton steps on leakage currents near 1e-17 A are badly
   conditioned. The bench now ramps the noise voltage in a transient
   timed from the column's own leakage.

3.3 Ramp too fast
   A ramp of 1.5e-12 C over the column current overstated the margin by
   up to 37 mV at fs_hot, because the cell settles slowly near the upset.
   The ramp now lasts 1.5e-10 C over the current and agrees within 2 mV
   with one ten times slower.

3.4 Cold runs took two minutes
   Solver noise held the time step near 2.6 s at the cold corners.
   ``trtol=300`` lets the step grow and moves the figure by 2 mV or less.

3.5 Second operating point in the wrong state
   At ss_cold with a 0.42 um footer the second operating point settled
   with the cell under test flipped, so the run gave no figure. Each ramp
   now starts from ``.ic`` values taken from the first operating point.
   ``uic`` flipped the cell, because device-internal nodes start at 0 V.

3.6 Mismatch switch in the deck
   signoff refused a nominal run whose deck set ``mc_mm_switch``. The
   line was removed, because signoff switches mismatch on for sampled
   runs.

3.7 Footer leakage against finger width
   A 32 um footer gave a higher ``vgnd`` than a 16 um one, because the
   kit's model bins change the leakage per um with finger width. The
   footer keeps 2 um fingers, and the layout must keep them too.

4 Macro testbenches
===================

4.1 Macro run dominated by netlist expansion
   A 150 ns run of the macro took 8 minutes, of which 178 s went to
   ngspice's subcircuit and parameter expansion and most of the rest to
   a 20 ps step limit set by the ``.tran`` print step. The kit binds its
   binned models inside each device subcircuit, so expansion grows with
   the device count. The benches now use a 0.5 ns print step, which
   lets the truncation-error control choose the step.

4.2 Time stamps too coarse after a long standby
   The wake bench printed whole nanoseconds for every delay, because
   ``wrdata`` writes 10 significant digits and the wake edge lies 10 s
   into the run. The macro benches set ``numdgt=16``.

4.3 Virtual ground short of its balance at the wake edge
   After 1 s of standby at ss_cold ``vgnd`` had reached 577 mV against the
   728 mV of the hold bench's operating point, because the charging
   current falls as ``vgnd`` rises. Standby is held for 10 s in the wake
   bench, which brings ``vgnd`` to 681 mV (94%).

4.4 Function bench timed out at sf_cold
   In a second whole sign-off run the function bench at sf_cold had not
   finished after the 30 minutes allowed, although the same run took 23
   minutes in the first one and 12 minutes at tt on an idle core. Eight
   macro-sized runs share the machine's memory bandwidth during sign-off,
   and sf_cold takes the most time steps. The function and reset benches
   are now allowed 60 minutes.

5 Sense timing
==============

5.1 Split at sae over 1 V on a light bitline
   With the bitlines on the new amplifier's input gates only and the
   slice's wire estimate removed for layout, a bitline carried a few fF.
   A cell with 0.25 um access devices swung it 1.8 V in 0.4 ns at tt,
   while the path from the replica detector to ``sae`` took 0.45 ns, so
   the split at ``sae`` was 1.4 V (column bench, tt, schematic). The access
   devices moved to L = 1 um and the ``sae`` driver to 14 um.

5.2 Replica on the dummy row
   Replica cells on the dummy row, decoded like a real row, still gave
   splits of 0.8 to 1.3 V at tt, sf_cold, ff_hot and fs_hot, with 8 fF
   added to the real bitlines for the wire. The detector and driver take
   0.3 to 0.6 ns, as long as the whole useful split. The replica wordline
   is now decoded two gates shorter than a real row, so the replica
   leads by about the detector's delay. The dummy row stays for the end
   of precharge.

5.3 Six replica cells fired too early
   With the leading replica wordline, six replica cells fired ``sae``
   30 ps after the real wordline reached half the supply, a split of
   46 mV at tt. Three cells give 231 to 384 mV over the five corners
   with 8 fF of wire on the real bitlines, and 188 to 229 mV in the
   function bench at tt on the schematic.

5.4 Three replica cells too fast at sf_cold
   With three replica cells the function bench at sf_cold read without
   errors but the split at ``sae`` was only 34 to 49 mV, under the 60 mV
   row. Fast NMOS with slow PMOS speeds the replica's pull-down, while
   the detector's long pfet slows the real decision less. Two replica
   cells give 128 to 180 mV at sf_cold and 499 to 533 mV at ff_hot
   (``signoff sim``, function bench, schematic slice).

5.5 Standby bench counted held bits as lost
   At the crossing of ss with 1.98 V and -40 C the standby bench withheld
   the leakage because all 16 footered bits counted as lost. ``vgnd``
   had settled at 1.04 V, so each cell held its data across the 0.94 V
   left to it, while the bench required a split of half of ``vdd``. The
   hold bench gave 323 mV of SNM in the same state. A bit now counts as
   lost when its split is under half of its own supply, ``vdd - vgnd``
   (``signoff sim`` at ss_cold_1v98 on the extracted slice: 0 lost,
   0.0153 nA).

5.6 Hysteresis of the sense amplifier
   The offset bench found the flip point at +22 mV after a read of 0 and
   at -23 mV after a read of 1 (ss_cold, nominal), and a sigma of 9 mV
   over 50 samples, for a 3-sigma offset of 49 mV against 20 mV. The nand
   gates of the output latch sat on ``out_t`` and ``out_c``, and the gate
   whose output had to change pulled its falling input back through its
   Miller capacitance. Two equal inverters now take ``out_t`` and
   ``out_c`` to a set-reset latch of pull-downs and a cross-coupled pair,
   and the input pair (6 um) and n latch (3 um) were widened. Over 50
   samples the offset is -0.5 mV with a sigma of 4.5 mV at ss_cold and
   4.8 mV at sf_cold, for both presets. Tries that did not serve: pfets
   of L = 0.5 um in the buffers (1.5 ns decisions, more leakage at
   ff_hot), an input pair at L = 0.75 um (1.3 to 1.6 ns decisions), an
   input pair at L = 1 um (too wide for the column when mirrored), and
   0.42 um nfets at L = 0.25 um (five times the leakage of 1 um ones).

5.7 Column bench faster than the macro
   Repeating the DR6 comparison with the replica timing, the column bench
   read a smallest split at ``sae`` of 252.1 mV at ss_cold against 227.4
   mV for column 0 of the function bench. Its linear load on ``sae``
   moved the edge's mid-point 35 ps late, and the wordline charge per
   column, measured at tt, was too large at ss_cold. Fifteen real
   amplifiers on ``sae`` matched the edge but added 345 transistors to
   each of the 50 mismatch runs, so the loads are now 5.5 fF on
   ``sae`` and 2.8 fF on each wordline, per column, which read 258.8 mV
   against the function bench's 259.0 mV with the repaired amplifier.

5.8 Read energy over the limit after the offset repair
   With the repaired amplifier and the drawn slice the read energy rose
   to 10.39 pJ at tt against 7 pJ (run CI-4). A split of the supply by
   block put 5.7 pJ in the 16 amplifiers, most of it the gate charge of
   the input pair returned after ``sae`` falls, and 1.8 pJ in the drawn
   wire. Three attempts reached 8.50 pJ at best and were not adopted;
   they are recorded under ``doc/attempts/``. The row stays open.

6 Model and flow
================

6.1 Standby reference of the model at -40 C
   A 10 s hold transient of the extracted slice did not settle at
   ss_cold and sf_cold, where the slice leaks 5 to 15 fA and ``vgnd``
   still creeps. An operating point with ``vgnd`` held and searched for
   zero current replaced it and agrees with the transient within 1.1%
   at tt and ff_hot, but at -40 C ngspice resolves branch currents only
   to about 1 fA, so the supply and ground currents disagree by more
   than the bench's 5% check and no figure is printed there.

6.2 Clock tree through the clock gates
   The flow's clock tree followed ``clk`` through the sequencer's clock
   gates and added 120 delay buffers, which then failed placement
   (DPL-0036). The gated nets are now skipped by ``flow/clock_tree.tcl``,
   and the tree is built without insertion delay.

6.3 Supply branch currents at the fA level
   The operating point's ``i(Vdd)`` was wrong by about 2 fA at -40 C,
   more than half of what the slice leaks there. Each kit transistor has
   drain, source and body resistors of about 100 and 50 ohm, and the
   current through them is a difference of a few ulps of a node voltage
   near 1.6 V, about 1e-18 A a device. The periphery run had the same
   error. The model bench now sums the devices' own currents across the
   groups of nets held by the supply, ``vgnd`` and ground sources, and
   checks that sum against the grounded sources, whose branch currents
   stay exact at 0 V. The slice and periphery runs use gmin = 1e-19 S,
   because at 1e-18 S the ss_cold figure moved 5.2% when gmin was
   lowered tenfold.

6.4 Split at ``sae`` read between coarse timepoints
   The column and function benches read the split at the ``sae``
   mid-point by linear interpolation between timepoints about 125 ps
   apart, while the split grows by about 0.7 mV/ps. Any change of step
   control moves the figure: a reltol of 9e-4 moved one column sample by
   16 mV, and device bypass by up to 8.3 mV, with the same bit errors.
   Device bypass in the function bench moved its largest split at
   ss_cold by 29 mV. The figure is therefore good to about 30 mV, which
   the rows on it (at least 60 mV, at most 600 mV) clear by far. Finer
   steps around ``sae`` were not tried.

6.5 Split at ``sae`` in the access model
   The access model puts the split at ``sae`` at 490 mV at ss_cold,
   where the macro has 258 to 346 mV, while its access time lies within
   1.2% of the macro's. Its ``sae`` is 58 ps late, because the modelled
   replica discharge lags the real one at low replica bitline voltage,
   and its wordline runs 40 to 50 mV ahead of the macro's for a reason
   not found. The wordline's coupling into the bitline is left out. Not
   mended, because the split enters the access time only through the
   sense delay.

6.6 Leakage model at -40 C and 1.62 V, typical process
   In the model sweep the model missed the extracted slice by 24.9% at
   this point, with ``vgnd`` at 844 mV against the slice's 635 mV. The
   cause was not found. The sign-off corners at -40 C are met (ss_cold
   and sf_cold). The p drain-body points of the fit were moved to a
   body source at 0 V on the way, because a source at the supply read
   its branch current only to about 1e-17 A, which made the p junction
   fit fail at -40 C and 1.8 V.

6.7 Planted pull-up slip not counted as caught
   In run CI-8 the planted slip of both cell pull-ups to L = 0.25 um
   moved ``model_leakage`` to 31.3% at tt, over its 20% limit, but at
   ff_hot and fs_hot the model bench stopped with no figure, so the
   fault check counted the row as not measured and the slip as not
   caught. Cause: the shorter pull-ups leak so much into the ``0``
   nodes that the cells lose their data while the virtual ground is
   still below its balance (above 1.147 V at fs_hot, where the cells
   still push 0.86 nA more into ``vgnd`` than the footer carries). The
   bench's message said only that the ``vgnd`` source still carried
   current; it now says that the cells lose their data below the
   balance. Other slips of sizes that the schematic and the layout
   script share were tried in patched copies with ``signoff sim`` of
   the model bench on 2026-12-25: the footer at L = 1.5 um (15.1% at
   tt, 2.4% at ff_hot, 6.2% at fs_hot) and 0.5 um (7.1% at tt), the
   pull-downs at L = 0.15 um (5.5%, 19.5%, 13.2%) and the access devices
   at L = 0.15 um (3.8%, 6.7%, 2.0%), each at tt, ff_hot and fs_hot
   where three figures are given. The stack damps such slips, since the
   virtual ground moves to offset most of a change in either the footer
   or the cells, and the periphery carries 56 to 62% of the slice
   current, so only the pull-ups moved the row past its limit. Not mended: the slip stays planted and is listed as
   a miss in ``signoff/pending``.

6.8 Search for a model fault that is caught
   Slips in blocks of the read path and in the footer were tried in
   patched copies of commit c2a87b7 with ``signoff sim`` of the model
   bench on 2026-12-25, with the slice rebuilt by ``make gds`` and
   matched by ``signoff extract`` each time unless noted. The access
   model follows every block that it simulates, so only a slip whose
   effect its decks leave out can move ``model_access``, and the
   precharge is the one block of the read path that they hold off.

   .. list-table:: Slips tried for the fourth fault
      :header-rows: 1

      * - Slip
        - Figures
      * - precharge pair at L = 1.5 um
        - ``model_access`` 3.72% at ss_cold, macro 3.38 ns against the
          model's 3.50 ns
      * - precharge pair at W = 8.4 um
        - no figure at ss_cold: the slice's cells lose their data below
          the ``vgnd`` balance
      * - precharge pair and equaliser at L = 1.5 um
        - the slice fails LVS, and the macro read of word 0 at ss_cold
          returns a wrong ``dout0``
      * - amplifier input pair at W = 60 um
        - no figure at ss_cold: the slice's operating point needs
          stepping
      * - footer at W = 40 um
        - ``model_leakage`` 36.9% (tt), 32.0% (ff_hot), 18.0% (sf_cold),
          no figure at fs_hot (the balance search ends with 1.45% of the
          slice current in the ``vgnd`` source) and a wrong ``dout0`` in
          the macro read at ss_cold
      * - footer at nf = 4, same width
        - ``model_leakage`` 14.6% (tt), 1.7% (ff_hot), 5.6% (fs_hot), no
          figure at sf_cold (the cells lose their data below the balance)
      * - footer at nf = 8, same width
        - ``model_leakage`` 24.4% (tt), 18.0% (ss_cold), 3.9% (ff_hot),
          5.5% (fs_hot), 3.2% (sf_cold), ``model_access`` 0.83%

   The last slip moves the row past its limit at tt and leaves a figure
   at every corner, so it is planted as ``tests/faults/footer_fingers.patch``.
   The slice then settles at 514 mV of ``vgnd`` against the model's
   441 mV and leaks 0.0139 nA against the model's 0.0173 nA at tt,
   because the 0.5 um fingers leak less per um than the intended 2 um
   ones (failure 3.7). The pull-up slip stays planted and listed as a
   miss.

7 Read energy repair
====================

7.1 Meters in series with vdd slowed the energy bench
   The energy bench first split the supply with a 0 V source in series
   between ``vdd`` and each group of blocks. The run at tt had not
   finished after 15 CPU-minutes, against about one minute for the same
   macro on one source, and a 100 ns cut of it ran more than four times
   slower. Each group now has a supply source of its own to ground with
   the stimulus's ramp, which ran as fast as one source (37.8 s against
   36.5 s for the same cut).

7.2 Data latches unknown after reset
   With the data latches opened only while ``we`` is high, the Icarus
   reset test counted 160 unknown outputs, because after a power-up
   reset with ``we`` low the latches never opened. They now also open
   while ``rst_n`` is low.

7.3 Flow stopped on a clock-tree dummy load
   After the data latches got a hold gate of their own, the flow stopped
   with unannotated nets at the slow corner. Clock-tree synthesis had
   placed a ``clkinvlp_4`` dummy load whose output is ``Y``, and
   ``flow/run.sh`` accepted only dummy loads with an ``X`` output. It now
   accepts either.

7.4 Restore pair held to writes raised standby leakage
   A series pfet kept the cross-coupled restore pair out of reads, but
   the inverter that drove it from ``write_en`` sits off under a full
   supply in standby, and the slice leaked 8 to 19% more at tt. The pair
   was removed instead. A cell still flips 0.62 ns into the 5.07 ns
   wordline pulse at fs_hot, as with the pair. It was later put back on
   a rail of its own, cut by a pfet whose inverter pulls down through
   two L = 0.5 um nfets in series. They leak 3.4 pA at ff_hot, and the
   slice's core leakage rose 2.6% at tt and 1.8% at ff_hot.

7.5 Grounded-source input pair failed the offset
   An input pair with grounded sources and drains switched by ``sae``
   left the bitlines almost still (17 mV of kickback alone at tt), but at
   ss_cold 46 of 50 mismatch samples fell outside the offset testbench's
   80 mV bounds. With its gates near the supply the pair works in triode
   at about 1 V of overdrive, so a 50 mV split changes its conductance by
   only a few percent, less than the mismatch of the latch behind it.
   The first size of it (A1) also collapsed both latch outputs to about
   0.7 V within 0.1 ns of ``sae``, and ``dout`` glitched. The topology was
   dropped, and the latch-type amplifier with its tail kept (read energy
   attempt 4).

7.6 Output latch pfets and keepers leaked by GIDL
   Output-latch pfets of W = 0.42 um held off in standby leaked 3 to 6 pA
   at tt, and keeper devices of W = 0.55 um 88 pA at ff_hot, because the
   narrow bins leak far more by GIDL. Every device that can sit off under
   a full supply in standby is now 1 um wide at L = 0.25 um.

7.7 Output latch of nor gates skewed the dout edges
   A cross-coupled nor latch behind two equal buffers put one more stage
   in the falling edge, and the two ``dout`` edges came 194 ps apart. The
   reset pfet now takes ``out_c`` straight, and the edges come within
   45 ps at tt.

7.8 Kickback of the latch-type amplifier
   A weaker tail (W = 0.42 um at L = 1 um) cut the kickback of the
   amplifier alone at tt only from 487 to 394 mV, and slowed ``sae`` to
   ``dout`` from 0.77 to 1.9 ns, because the tail still reaches ground
   once the latch has decided and the pair's whole channel then forms
   from the bitlines. A pair of 2 um2 a device in place of 3 um2 gave
   380 mV (runs of ``scripts/sense_alone.py`` at tt on 2026-12-25). The
   kickback row stays open (read energy attempt 5).

7.9 Model bench at ss_cold after the amplifier change
   With the new amplifier the model bench stopped at ss_cold twice. First
   the slice's standby operating points hit a singular matrix at the
   keeper's stack node and at the pair's drains, which now float in
   standby. Starting values for these nodes and 200,000 Newton
   iterations in place of 1,000 cleared it (with fewer, some trials near
   the balance fell back to gmin stepping and left the cells at
   q = qb, and the KLU retry settled the output latch in the other
   state). Then the bench ran and missed ``model_leakage`` with 36.1%,
   against 10.3% before. The amplifier now leaks 0.62 fA at ss_cold
   against about 2.8 fA, and it no longer hid the column's error: the
   model put ``vgnd`` at 1009 mV against the slice's 729 mV. The cause
   was the fit of the pull-up drains' junction at -40 C. Its GIDL
   exponential took in points just above the nearly linear junction
   current and passed about 30 times over the points at the cells'
   reverse bias of 0.9 V. GIDL is now fitted only where it stands ten
   times above the junction term. In ``signoff sim`` of the model bench
   the errors became 3.8% (tt), 7.8% (ff_hot) and 5.1% (fs_hot), and the
   footer finger fault still gives 24.7% at tt. This is the likely cause
   of failure 6.6 as well, which was not rerun.

7.10 Restore pair beside the data inverter
   The first drawing placed the write_en inverter beside the data
   inverter, where an L = 0.5 um nfet needs 1.07 um and only 1.01 um was
   free, and the n-well shape ruled out turning the stack on its side. The
   pair, its enable pfet and the inverter now sit in a band between the
   array and the write stacks, which lengthens the bitlines by 4.4 um.
   Two crossed gate contacts in that band first broke the poly spacing
   rule (poly.2), and their pads now move apart where the gates stand
   too close.

7.11 Energy bench refused the restore pair
   The energy bench meters each group of blocks on a supply of its own,
   and it refused the restore pair's devices, which join a bitline to
   the restore rail. The rail is now metered with the bitlines, and a
   unit test covers it.

7.12 Standby leakage with a 1 in the latched write data
   The data latches hold ``din_q`` through standby, but every standby
   run of the project held ``din`` at 0. With ``din`` at 1 the write
   driver's data inverter pfet (W = 0.84 um, L = 0.35 um) sits off under
   the full supply and leaks 77 fA at ss_cold, nearly all of it GIDL,
   where the rest of the slice leaks about 1 fA. The model bench, judged
   in that state too, missed the extracted slice by 98.8% at ss_cold
   (model 15.0 fA, slice 1.24 pA for the core, ``signoff sim`` before the
   fix). The model now runs its periphery with ``din`` at 0 and at 1 and
   gives 0.03% there. The standby testbench holds a second slice pair
   with ``din`` at 1 and reports the worse state, which is ``din`` = 1 at
   tt (0.0218 nA, reduction 12.8, against 0.0185 nA and 14.9).

7.13 Extracted kit cells without a subcircuit line
   The first extraction of the sequencer's kit cells ran all 19 in one
   Magic session, and every netlist came out as bare device and capacitor
   lines with no ``.subckt`` line. Magic's ``ext2spice`` writes the top
   cell as a subcircuit only with its LVS settings or with
   ``ext2spice subcircuit top on``, which ``scripts/extract_cells.py`` now
   sets for each cell. The script stops on an extraction that does not
   begin with ``.subckt``.

7.14 Magic ended a failed script with status 0
   In a trial script a misspelt command stopped Magic's Tcl script, and
   Magic still exited with status 0 once its standard input closed. A
   layout that cannot be read is replaced by an empty new cell with only
   a warning. The extraction script now runs inside a ``catch`` that exits
   with status 1, must print a marker after the last cell, and stops on
   "couldn't be read" in the log. Each extracted cell must also hold the
   devices of the kit's netlist, by model, W and L.

7.15 Extracted cell views slowed the macro testbenches
   With every capacitor that Magic wrote (927 for the 19 cells, most
   under 0.1 fF) a column testbench sample at ss_cold ran 22% longer
   than on the kit's netlists, which the CI time budget does not leave
   room for. Each node's capacitors to the supply pins are now summed
   onto one to VGND, parallel couplings are summed, and a coupling under
   0.1 fF moves whole onto each of its two nodes, so every node keeps
   its capacitance. The views hold 254 capacitors, the sample runs
   about 5% over the kit netlists' time, and the rising read at tt moved
   from 7.58 to 7.60 pJ (``signoff sim`` of the energy bench).

7.16 Narrow and short nfets leaked in standby
   The first cut of the smaller sense amplifier drew the held inverter's
   nfet at W = 0.42 um, L = 0.25 um and the tail at W = 1 um,
   L = 0.15 um, and the slice's standby leakage at tt rose from 1.36 to
   1.60 pA (reduction from 12.8 to 11.0). The nfet_01v8 bins leak
   unevenly. Off under 1.8 V at tt, W = 0.42 um leaks 214 fA at
   L = 0.25 um and 31 fA at L = 0.15 um, W = 1 um leaks 206 fA at
   L = 0.15 um and 31 fA at L = 0.25 um, and the L = 0.18 um bin leaks
   3 fA at W = 0.42 um and 10 fA at W = 1 um. The tail and ``Xset`` are
   now drawn at L = 0.18 um, the held inverter's nfet is back at
   1/0.25 um (failure 7.17), and the slice leaks 1.26 pA (reduction 13.8).

7.17 Unequal gate lengths in a shared gate column failed DRC
   The output latch's gate blocks feed an upper and a lower device from
   one poly column. With ``Xkeep_nf`` at L = 0.18 um under ``Xkeep_pf`` at
   0.25 um the column left poly notches under 0.21 um (poly.2), and the
   held inverter's nfet at L = 0.18 um (W = 0.42 or 1 um) or at
   0.42/0.15 um left a li sliver under 0.17 um beside the dout driver's
   contact (li.1). ``Xkeep_nf`` is
   now at L = 0.25 um and the held inverter's nfet at 1/0.25 um, which
   costs 0.044 pJ of the read energy at tt.

7.18 Energy split moved with the time step
   Moving the precharge gate from drive 4 to drive 2 raised the decoder's
   share in the energy bench from 0.608 to 0.662 pJ at tt, although no
   decoder device had changed. The bench prints about one timepoint per
   0.1 ns across edges of 50 ps, so any change that moves the timepoints
   redistributes tens of fJ between the groups, and the total moves by up
   to 0.06 pJ. The same two decks rerun with a largest step of 50 ps gave
   0.643 and 0.642 pJ for the decoder. Changes to the periphery were
   therefore judged on the sum of the groups and, where a share moved
   against its cause, on such a rerun.

7.19 Lighter decode widened the split at sae
   Drivers at L = 0.25 um and selects and NAND4 gates sized to their new
   loads sped the real row's decode more than the replica's, because the
   replica wordline skips the predecoder. At sf_cold a real wordline
   opened 0.37 ns after the replica one instead of 0.50 ns, the split at
   sae grew from 115 to 226 mV and the lowest bitline fell from 551 to
   365 mV (function testbench). The predecoder's output pfet (0.84 um)
   and decode nfets (1.0 um) are now sized to the lighter predecode lines,
   which restores the 0.50 ns.

7.20 Replica wordline under precharge with a weaker precharge gate
   With the precharge gate at drive 2, pre_n reached half the supply at
   sf_cold only 0.03 ns after the replica wordline had reached 10%, so
   the replica cells started against the replica column's precharge. The
   function rows still passed, because they watch only the real
   wordlines. The gate is back at drive 4, which puts pre_n at 80% of the
   supply before the replica wordline starts at sf_cold.

7.21 Split at sae too small once both energy changes met
   The sense amplifier's smaller tail took about 2.5 fF a column off
   ``sae``, and the sae driver had been narrowed from 14/0.35 to
   9/0.25 um for the old load. Each change alone kept the smallest split
   at sf_cold at 75 and 95 mV, but together ``sae`` rose early enough to
   leave 52 mV against the 60 mV row (function testbench at sf_cold).
   The driver's pfet went to 6/0.25 um, which gave 110 mV there (161 mV
   at 5 um). It is now 8/0.25 um, for read energy, with the precharge
   pfets at 0.6 um, and the smallest split at sf_cold is 103.2 mV (run
   CI-16).

7.22 Model bench at ss_cold with the smaller amplifier
   With the amplifier's p latch at L = 0.15 um and its tail at
   1/0.18 um, the model bench stopped at ss_cold. The periphery's
   operating point fell back to a transient start, and most of the
   slice's operating points either hit a singular matrix at the pair's
   drains or settled the output latch flipped or at its metastable
   point, although the latch holds through the wake testbench's 10 s
   standby there. The pair's drains and the tail are tied only by
   subthreshold devices at -40 C, and whether Newton's loop converged
   changed with the iteration limit and with a tenth of a millivolt on
   ``vgnd``. The p latch and the tail are back at 1/0.5 and 2/0.25 um,
   which converge at every trial. The bench now pins the latch's
   ``held`` node at the supply, where it sits, and refuses a pin that
   carries more than a tenth of the standby current, runs the periphery
   with 20000 iterations, and retries a trial with other solver
   settings and a nudged ``vgnd`` before it gives up.

7.23 Setup of sleep at the wake edge overstated
   The port table and the operating modes said that ``sleep`` falls in
   the low phase before the wake edge. The address latches open only
   once ``sleep`` has fallen, so a late fall leaves the held address in
   them. In a copy of the wake bench at ss_cold with ``sleep`` falling
   1 ns before the edge (single run on 2026-12-26), the new address's
   wordline never opened and ``dout`` kept the word read before standby.
   The documents now ask for ``sleep`` to fall at least 4 ns before the
   edge, the setup that every testbench uses.

7.24 Sequencer views that changed from build to build
   Magic lists a cell's capacitors in an order that changes from run to
   run, and the lumping summed them in that order, so one capacitor of
   the extracted sky130_fd_sc_hd__buf_16 came out as 3.0635 fF in one
   build and 3.0636 fF in another. Runs CI-15 and CI-16, with the same
   design, differed by up to 0.25 mV in the precharge inequality,
   0.8 mV in the split at ``sae``, 5.1 mV in the lowest bitline and 4% in
   the pin current at tt.
   Every sum of the lumping is now ``math.fsum``, which rounds the same
   in any order; the present code writes the sequencer netlists of run
   CI-16's fresh build, byte for byte.
