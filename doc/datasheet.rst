.. ----------------------------------------------------------------------
.. datasheet.rst   bausteinsram 16 x 16 bit SRAM macro
.. ----------------------------------------------------------------------

=======================================
bausteinsram 16 x 16 bit SRAM datasheet
=======================================

1 Description
=============

bausteinsram is a synchronous single-port SRAM of 16 words of 16 bits on
the SKY130 1.8 V devices, for a sensor node that spends most of its life
in standby. Each of its 16 columns holds 16 long-channel 6T cells on a
virtual ground ``vgnd``, with one nfet_01v8 footer to ``vss``. In
standby the footers turn off, ``vgnd`` rises until the footer leaks as
much as the column, and every cell keeps its data on the reduced
supply. The macro's main figure is this standby leakage of the core.

A read precharges both bitlines in the low phase of the clock, opens one
wordline in the high phase, and fires the latch-type sense amplifiers
from a replica bitline of two cells, so the split at ``sae`` follows the
cell's own read current at every corner. ``sae`` also ends the read's
wordline pulse, so the low bitline stops near the split, and precharge
waits until ``sae`` has fallen. A dummy row returns the end of the
wordline pulse (``wl_far``) before precharge is released. A write pulls
one bitline of each column low through the write driver, whose
cross-coupled pfets hold the other one high. They sit on a rail that a
pfet from the driver's own ``write_en`` inverter cuts outside writes, so
they draw nothing in reads. The sequencer is synthesised from
SystemVerilog onto sky130_fd_sc_hd cells.

The specification names an inverter-chain delay for ``sae``. The macro
times ``sae`` instead from a replica bitline, a detector on it and a
driver chain (``bsram_sense_delay``), because a fixed chain gave splits of
1.3 to 1.7 V at ``sae`` over the corners (review finding DR17). With
such splits the amplifier's offset never mattered and the mismatch rows
could not fail on it, and every read cost a full bitline swing.

The blocks are shown below.

::

   clk rst_n ce we sleep addr[3:0] din[15:0]
    |    |    |  |    |       |         |
   +v----v----v--v----v-------v---------v-----------------+
   | bsram_sequencer (40 sky130_fd_sc_hd cells)           |
   +--+--------+---------+---------+--------+--------+----+
      | addr_q | wl_en   | pre_n   | sense  | awake  | write_en, din_q
   +--v--------v-----+   |   +-----v------+ |        |
   | predecoders x2  |   |   | replica,   | |        |
   | wordline        |   |   | dummy row, | |        |
   | drivers x16     |   |   | sense delay| |        |
   +--+--------------+   |   +-----+------+ |        |
      | wl[15:0]         |         | sae    |        |
   +--v------------------v---------v--------v--------v--+
   | 16 x bsram_column: precharge, 16 cells, write      |
   | driver, sense amplifier with output latch, footer  |
   +---------------------------+------------------------+
                               | dout[15:0]

2 Interface
===========

2.1 Ports
---------

The ports are listed below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock; stopped in standby
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; the footers stay off from reset
       until the first edge that samples ``sleep = 0``
   * - ce
     - input
     - 1
     - access request
   * - we
     - input
     - 1
     - 1 writes ``din``, 0 reads into ``dout``
   * - sleep
     - input
     - 1
     - standby request, ahead of ``ce``
   * - addr
     - input
     - 4
     - word address
   * - din
     - input
     - 16
     - write data
   * - dout
     - output
     - 16
     - read data, held until the next read and through standby
   * - vdd, vss
     - supply
     -
     - 1.62 V to 1.98 V, -40 C to 85 C

2.2 Timing
----------

Every input is sampled at the rising edge of ``clk``. The access uses
the high phase and precharge the low phase. The values below hold at
every corner, and every macro testbench runs at exactly these values.

.. list-table:: Clock and input timing
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock period, minimum
     - 10 ns
   * - Clock high time, minimum
     - 5 ns
   * - Clock low time, minimum
     - 5 ns
   * - Input setup before the rising edge
     - 9 ns as verified (the testbenches move inputs 1 ns after the
       previous edge, and 4 ns before the wake edge)
   * - Input hold after the rising edge
     - 1 ns
   * - Wake from standby to valid data
     - section 3.1

2.3 Operating modes
-------------------

The mode is set at each rising edge as follows.

.. list-table:: Modes
   :header-rows: 1

   * - Mode
     - Condition at the edge
     - Footers
     - Bitlines
     - Wordlines
     - dout
   * - Read
     - ce = 1, we = 0, sleep = 0
     - on
     - precharged, then split by the cell
     - one pulse, ended after ``sae``
     - new word
   * - Write
     - ce = 1, we = 1, sleep = 0
     - on
     - driven while ``write_en`` is high
     - one pulse in the high phase
     - held
   * - Idle
     - ce = 0, sleep = 0
     - on
     - precharged
     - low
     - held
   * - Standby
     - sleep = 1
     - off
     - precharged
     - low
     - held

Standby ends at the edge that samples ``sleep = 0``, and an access
requested at that edge is carried out. ``sleep`` must fall at least 4 ns
before that edge, the setup of section 2.2, because the address latches
open only once ``sleep`` has fallen and the new address needs that time
to pass them. With ``sleep`` falling 1 ns before the edge the wake read
at ss_cold fails: it returns the word at the address held from before
standby, with no sign of the failure (a copy of the wake bench, single
run on 2026-12-26: the new address's wordline stayed below 3 mV, ``sae``
fired and ``dout`` kept 0x5A5A, the word read before standby, where
0xA5A5 was asked for). The address and data latches stay shut while
``sleep`` is high, so the inputs may move freely in standby. The data
latches open only for writes, and during reset.

3 Electrical characteristics
============================

Unless a table names another run, every figure in this section comes
from run CI-16, ``.ci/run`` in a fresh clone of commit 653cc7a with an
empty HOME on 2026-12-26, and was simulated with the 16 drawn column
slices as extracted (capacitance only), the sequencer's kit cells as
extracted by Magic from the kit's layouts (capacitance and junction
areas) with wire loads from the kit's Liberty wire-load table, and every
other block from its schematic. Sign-off prints these rows as met "on
the schematic", because the macro mixes schematic and extracted blocks.

3.1 Access, wake and energy
---------------------------

The dynamic figures are listed below. They were simulated with the
testbenches' load of 10 fF and one sky130_fd_sc_hd__inv_1 on each
``dout``, and read energy grows with that load.

.. list-table:: Dynamic figures
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Limit
   * - Read access, clock at 50% to the slowest ``dout`` at 50%
     - 3.30 ns
     - ss_cold
     - at most 8 ns (stretch 5 ns)
   * - Clock to wordline at 50%
     - 1.91 ns
     - ss_cold
     -
   * - Wake, wake edge to valid data
     - 4.53 ns (ss_cold), 2.89 ns (tt), 2.20 ns (ff_hot)
     - three corners
     - at most 10 ns at ss_cold
   * - Read energy per word, the 16 outputs rising
     - 6.93 pJ
     - tt
     - at most 7 pJ
   * - Read energy per word, the 16 outputs falling
     - 5.97 pJ
     - tt
     -
   * - Write energy per word
     - 6.41 pJ, the worst of two writes
     - tt
     -
   * - Idle cycle energy
     - 0.51 pJ
     - tt
     -

The energy bench gives every group of blocks a supply source of its own,
so the read energy splits by group as listed below (the read whose 16
outputs rise, word 15 at 0xFFFF after word 0 at 0x0000, tt). A rising
``dout`` takes its load's charge from ``vdd`` and a falling one does
not, so this read costs most.

.. list-table:: Read energy by group
   :header-rows: 1

   * - Group
     - Energy
   * - Sense amplifiers
     - 2.12 pJ
   * - Output latches and drivers, with the ``dout`` loads
     - 1.45 pJ
   * - Sequencer and clock
     - 1.04 pJ
   * - Bitline precharge and the write driver's restore rail
     - 0.75 pJ
   * - Sense delay: replica detector, read gate, ``sae`` driver and line
     - 0.65 pJ
   * - Predecoders and wordline drivers
     - 0.53 pJ
   * - Replica bitline and dummy row
     - 0.38 pJ
   * - Cells and write drivers
     - under 0.001 pJ

3.2 Standby
-----------

The core figure is the current of one slice's ``vdd`` after 10 s of
standby, times 16, in each state of the write data latch, which holds
the last written bit through standby. With ``din_q`` = 1 the write
driver's data inverter leaves its pfet off across the full supply, with
``din_q`` = 0 its nfet. The limits hold for the worse state at each
corner. The pin figure is the whole macro's ``vdd`` current at the end
of the wake bench's 10 s standby with the clock stopped, the figure that
a system budget needs.

.. list-table:: Standby currents
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
     - Limit
   * - Core standby leakage, ``din_q`` = 0
     - 0.0186 nA
     - 2.40 nA
     - 5 nA at tt, 500 nA at ff_hot
   * - Core standby leakage, ``din_q`` = 1
     - 0.0220 nA
     - 2.20 nA
     - 5 nA at tt, 500 nA at ff_hot
   * - Core leakage without footers, ``din_q`` = 0
     - 0.275 nA
     - 3.87 nA
     -
   * - Core leakage without footers, ``din_q`` = 1
     - 0.279 nA
     - 3.67 nA
     -
   * - Reduction by the footers, lower state
     - 12.7 (``din_q`` = 1)
     - 1.61 (``din_q`` = 0)
     - at least 10 at tt (stretch)
   * - ``vdd`` pin current, clock stopped
     - 0.243 nA
     - 11.2 nA
     - own rows, 5 and 500 nA
   * - Settled ``vgnd``, either state
     - 428 mV
     - 90 mV
     -

At ss_cold the pin current is 0.038 nA and ``vgnd`` reaches 667 mV
after 10 s of standby (wake bench).

3.3 Hold margin
---------------

The hold SNM in standby, footer off, is the mean minus 3 sigma of 50
mismatch samples at each corner: 244.0 mV at sf_cold is the lowest, and
341.3 mV at ff_hot the highest, against at least 80 mV.

3.4 Margins of the own rows
---------------------------

The rows added by the design reviews hold at every corner as follows,
except the two rows on the bitlines, which are open.

.. list-table:: Own rows
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
   * - ``sae`` ahead of the falling clock edge
     - 2.59 ns (ss_cold)
     - at least 0
   * - Largest bitline inequality at a rising edge
     - 0.72 mV (sf_cold)
     - at most 10 mV
   * - ``dout`` bits that move in writes
     - 0
     - 0
   * - Overlap of an open wordline with precharge
     - 0 ns
     - 0 ns
   * - Overlap of precharge with ``sae`` high
     - 0 ns
     - 0 ns
   * - Smallest split at ``sae``
     - 103.2 mV (sf_cold)
     - at least 60 mV
   * - Largest split at ``sae``
     - 357.0 mV (fs_hot)
     - at most 600 mV
   * - Sense amplifier offset, 3 sigma about the mean, 50 samples
     - -17.4 to 17.1 mV (sf_cold), -17.0 to 17.1 mV (ss_cold), either
       preset of the output latch
     - within 20 mV
   * - Sense amplifier offset without mismatch, output latch preset to 0
     - -0.63 mV (ss_cold and sf_cold)
     - within 5 mV
   * - Reset in mid-write, errors in other words
     - 0 (fs_hot)
     - 0
   * - Lowest bitline of a read column, open
     - 533.0 mV (ss_cold)
     - at least 1000 mV
   * - Kickback, largest drop of the high bitline while ``sae`` is high, open
     - 547.5 mV (ff_hot)
     - at most 50 mV
   * - Model against extracted leakage with ``din_q`` = 1
     - 8.5% (ff_hot)
     - within 20%
   * - Read energy of a word whose 16 outputs rise
     - 6.93 pJ (tt)
     - at most 7 pJ

The two open rows and their three attempts each are listed in
``signoff/pending`` and under ``doc/attempts/``. The amplifier's input
pair draws its channel charge from the bitlines once its tail has
switched, and the offset rows set the pair's area (review finding
DR23).

3.5 Extracted slice
-------------------

The drawn slice is 3.12 um wide at its pitch and covers 336.3 um2
(``bsram_column.area_um2`` of ``signoff/bsram_column.toml``). The
schematic slice, which carries no wire capacitance, was last compared
with the extracted one on the earlier design of commit 8ad8e9f (read
access 3.13 against 3.46 ns at ss_cold, read energy 8.56 against
10.39 pJ at tt), and that comparison was not repeated on the present
amplifier.

4 Curves
========

The curves below are made by committed scripts from run outputs.

.. list-table:: Curves
   :header-rows: 1

   * - Curve
     - File
     - Made by
   * - Core standby leakage against temperature at 1.62, 1.8 and 1.98 V,
       typical process, model beside the extracted slice's points
     - ``doc/model_leakage.png``
     - ``make model-sweep model-plot``
   * - Read access against supply at -40, 25 and 85 C, typical process,
       model beside the macro's read testbench points
     - ``doc/model_access.png``
     - ``make model-sweep model-plot``
   * - Bitline split at ``sae`` against corner
     - ``doc/split_at_sae.png``
     - ``scripts/plot_split.py`` from ``spec/values.csv`` of run CI-16
   * - Layout of the column slice
     - ``doc/bsram_column_layout.png``
     - ``make layout-png``

At the sign-off corners the model bench of run CI-16 gave the figures
below. Its access half runs at ss_cold, where it put the read access at
3.13 ns against the macro read testbench's 3.30 ns (5.2%, limit 20%).
The leakage half runs the periphery and the extracted slice with the
write data latch at 0 and at 1, and each state is judged.

.. list-table:: Model against the extracted slice's standby leakage, run CI-16
   :header-rows: 1

   * - Corner
     - ``din_q``
     - Model
     - Extracted slice
     - Error
   * - tt
     - 0
     - 0.01783 nA
     - 0.01843 nA
     - 3.2%
   * - tt
     - 1
     - 0.02118 nA
     - 0.02178 nA
     - 2.7%
   * - ss_cold
     - 0
     - 15.1 fA
     - 14.8 fA
     - 1.9%
   * - ss_cold
     - 1
     - 1.242 pA
     - 1.242 pA
     - 0.03%
   * - ff_hot
     - 0
     - 2.214 nA
     - 2.401 nA
     - 7.8%
   * - ff_hot
     - 1
     - 2.017 nA
     - 2.204 nA
     - 8.5%
   * - fs_hot
     - 0
     - 1.266 nA
     - 1.338 nA
     - 5.4%
   * - fs_hot
     - 1
     - 1.274 nA
     - 1.347 nA
     - 5.4%
   * - sf_cold
     - 0
     - 343 fA
     - 360 fA
     - 5.0%
   * - sf_cold
     - 1
     - 1.262 pA
     - 1.281 pA
     - 1.5%

The sweep (``make model-sweep MODEL_JOBS=6`` on commit 24f8f3f,
2026-12-26) ran the model bench at typical process at the nine points
below, each with the read testbench on the macro beside it. The leakage
is that of the latched data state that leaks more: ``din_q`` = 1 at
-40 and 25 C, ``din_q`` = 0 at 85 C. Each leakage curve passes through the model's three points
at its supply: its current terms and the periphery are carried as the
logarithm against 1/T between neighbouring points, and the other terms
linearly in T. Each access term is carried between the three supplies
by a parabola.

.. list-table:: Model sweep, typical process, model error against the extracted slice (leakage) and the macro's read testbench (access)
   :header-rows: 1

   * - Point
     - Leakage error
     - Access error
   * - -40 C, 1.62 V
     - 0.1%
     - 4.4%
   * - -40 C, 1.8 V
     - 0.1%
     - 4.0%
   * - -40 C, 1.98 V
     - 0.1%
     - 2.9%
   * - 25 C, 1.62 V
     - 3.2%
     - 5.0%
   * - 25 C, 1.8 V
     - 2.7%
     - 4.2%
   * - 25 C, 1.98 V
     - 1.5%
     - 3.5%
   * - 85 C, 1.62 V
     - 5.3%
     - 4.8%
   * - 85 C, 1.8 V
     - 7.5%
     - 3.7%
   * - 85 C, 1.98 V
     - 11.5%
     - 3.6%

The junction of the cells' pull-up drains is fitted with its GIDL term
only where that term stands ten times above the junction current. An
earlier fit took in points just above the junction current at -40 C,
put ``vgnd`` about 280 mV above the slice's at the cold corners and
missed the slice by 24.9% at -40 C and 1.62 V (failure note 7.9).

.. image:: split_at_sae.png

.. image:: model_leakage.png

.. image:: model_access.png

5 Verification
==============

Every figure of section 3 is checked by ``signoff run`` at the corners
below, with fixed mismatch seeds.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.80 V
     - 25 C
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
   * - fs_hot
     - fs
     - 1.62 V
     - 85 C
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C

Mismatch is simulated with 50 samples for the column bench (ss_cold,
no bit error allowed in any sample), the hold bench (all five corners)
and the offset bench (ss_cold and sf_cold). The crossings of the ranges
(slow and cold at 1.98 V, fast and hot at 1.62 V, passives against
transistors) were run once outside CI and are recorded with their cases
in the crossings record. Five faults are planted as patches and
checked by the sign-off's fault check. The pull-up slip is listed as a
miss in ``signoff/pending``, and the footer finger slip takes its place
as the fault that moves a figure of the model.

.. list-table:: Planted faults
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``tests/faults/write_stack_via.patch``
     - a via left out of the write driver in the layout script
     - LVS of the slice
   * - ``tests/faults/sense_pair_length.patch``
     - one input device of the amplifier at L = 0.45 um in place of 0.5 um
     - ``sense_offset_nominal`` (10.9 mV at ss_cold and 12.2 mV at
       sf_cold against 5 mV, run CI-16). The 100-run ``sense_offset`` row
       also fails with it (29.6 mV at sf_cold against 20 mV, run CI-11)
   * - ``tests/faults/write_request_sleep.patch``
     - the write request built without ``sleep``
     - ``logic_bench``
   * - ``tests/faults/pull_up_length.patch``
     - both cell pull-ups at L = 0.25 um, in the size that the schematic
       and the layout script share
     - not counted as caught: ``model_leakage`` reaches 30.8% at tt
       against 3.2% (limit 20%, run CI-16), as the model keeps the intended length,
       but at ff_hot and fs_hot the slipped cells lose their data below
       the ``vgnd`` balance and the model bench prints no figure, which
       the fault check counts as not measured (failure note 6.7)
   * - ``tests/faults/footer_fingers.patch``
     - the footer drawn as eight 0.5 um fingers in place of two 2 um
       fingers, in the finger count that the schematic and the layout
       script share
     - ``model_leakage`` (23.8% at tt and 28.9% at ss_cold, run CI-16), with a figure at every corner

The design review's findings, with the test that covers each, are in
the design review record. The sequencer has a self-checking bench and
an Icarus reset test, both run on the RTL and on the mapped netlist,
and is placed and routed by the kit's OpenROAD flow (0 route
violations, worst setup slack 3.56 ns and hold slack 0.36 ns over the
slow and fast corners with a 5% derate, run CI-16).

6 Known limits
==============

The macro is not finished in the following respects.

- The kickback of the sense amplifier onto the high bitline is
  467 mV at tt against 50 mV, and the lowest bitline of a read
  column reaches 685.5 mV at tt against a floor of 1000 mV (run CI-16).
  Both rows are open after three attempts each. A pair whose channel
  stays formed left the bitlines alone but missed the offset rows by
  far.
- The read energy of 6.93 pJ for a read whose 16 outputs rise meets the
  7 pJ limit with 0.07 pJ to spare, but not the aim of 6 pJ. The sense
  amplifiers take 2.12 pJ of it and the output latches and drivers with
  their ``dout`` loads 1.45 pJ. The write driver's restore pair and its
  band lengthen the bitlines by 4.4 um, which adds to the bitline load.
- The dummy row carries four dummy cells, a quarter row, on a driver of
  its own whose nfet is 0.21 of a wordline driver's, where the
  architecture has a row decoded and loaded like a real one. The change
  and its review are in the design review record, section 3.
- A whole ``.ci/run`` took 39 min 18 s on 8 cores and its runs summed to
  263.3 core-minutes in run CI-16, against the aim of 30 minutes and the
  budget of 150 core-minutes; the row ``ci_time`` of
  ``signoff/pending`` gives the reason.
- The planted pull-up slip is not counted as caught, because at ff_hot
  and fs_hot the slipped cells lose their data before the virtual
  ground settles and the model bench prints no figure there. The footer
  finger slip is the planted model fault that is caught.
- Write margin is judged only by the function benches' writes, with no
  margin figure of its own. In a copy of the ``function`` bench cut
  after the first inverse writes at fs_hot, a cell's nodes cross
  0.95 ns after the wordline's 50% point of a 4.59 ns pulse, and the
  restore pair holds the high bitline at 1.59 V to the end of the pulse
  (single run on 2026-12-25).
- Noise is not simulated, and antenna rules are not run on the slice.
