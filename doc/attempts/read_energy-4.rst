.. ----------------------------------------------------------------------
.. read_energy-4.rst   read energy, fourth attempt: the sense amplifier
.. ----------------------------------------------------------------------

=============================================
Read energy, attempt 4: the sense amplifier
=============================================

1 Design
========

The fourth attempt keeps the sense amplifier's latch, input pair and
tail, removes the precharge of the input pair's drains (``x_t`` and
``x_c``), and replaces the output latch. ``held_n`` is pulled low by
``Xset`` from a buffer on ``out_t`` and pulled high by ``Xrst``, a pfet
whose gate is ``out_c`` itself, so that the two ``dout`` edges arrive
together. The keeper is an inverter (``held``) and a feedback stack
whose two halves are each cut by the device that the opposite write
turns on (``Xkeep_pc`` by ``set``, ``Xkeep_nc`` by ``out_c``). Set and
reset therefore never fight a keeper, and the latch still takes data
only while ``sae`` is high, because ``out_t`` and ``out_c`` sit at
``vdd`` while it is low. ``Xrst`` and ``Xkeep_nc`` load ``out_c`` as the
set buffer loads ``out_t``.

An amplifier whose input devices keep their channel charge was
simulated first (section 3.1) and failed the offset, so the kickback
and most of the decision energy stay where they were.

2 Testbench
===========

The amplifier is simulated alone by ``make sense-alone`` (the deck
``benches/sense_alone.sp``, run by ``scripts/sense_alone.py`` in
``build/sense_alone/CORNER``) in plain ngspice with the kit's models.
Each bitline is 30 fF, precharged by kit pfets from a supply of its own,
and a current source draws 3.3 fC (110 mV on the bare bitline) from one
of them in 0.5 ns. ``sae`` comes from a kit buffer loaded with 15 times
4.9 fF plus 12 fF, as in the offset testbench, and ``dout`` drives
10 fF and a sky130_fd_sc_hd__inv_1. The amplifier, its output latch and
driver (devices named ``Xbuf``, ``Xset``, ``Xrst``, ``Xhold``,
``Xkeep`` and ``Xout``) and the bitline precharge each take a supply
source of their own, and the fixture takes a fourth. Five reads (1, 0,
0, 1, 1) give two flips and two holds of ``dout``. A second run holds
the amplifier idle for 100 us after the third and the fifth read and
averages the amplifier's two supplies over the last 9 us of each span.

The figures are defined as follows.

.. list-table:: Figures of the amplifier-alone testbench
   :header-rows: 1

   * - Figure
     - Definition
   * - decision_fj
     - charge from the amplifier's supply over one 10 ns cycle times
       ``vdd``, mean of reads 2 to 5, recharge after ``sae`` falls included
   * - output_flip_fj, output_hold_fj
     - the same from the output latch's supply, mean of the two reads
       that flip ``dout`` and of the two that do not
   * - bitline_disturb_fj
     - energy of the bitline precharge over the cycle, less the split's
       own 3.3 fC times ``vdd``
   * - kickback_mv
     - largest move of either bitline while ``sae`` is high
   * - delay_fall_ps, delay_rise_ps
     - ``sae`` at 50% to ``dout`` at 50%, on the two flips
   * - sae_cap_ff
     - charge into the amplifier's ``sae`` pin on a rising edge over ``vdd``
   * - leakage_dout0_pa, leakage_dout1_pa
     - current of both amplifier supplies after 100 us idle

The split at ``sae`` is printed as well, because the input gates load
the bitline: with the input pair of run CI-9 a 110 mV draw leaves 79 to
86 mV.

3 Candidates
============

3.1 Input pair with grounded sources
------------------------------------

The first candidate grounds the sources of the input pair and puts two
nfets switched by ``sae`` between the pair's drains and the latch's
``x_t`` and ``x_c``, which are precharged as before. The pair's channel
then stays formed, so no channel charge returns to the bitlines. The
output latch of section 1 followed it. The sizes tried are listed below
(W/L in um).

.. list-table:: Grounded-pair candidates
   :header-rows: 1

   * - Name
     - Input pair
     - ``sae`` switches
     - n latch
     - p latch
     - Output latch pfets off in standby
   * - A1
     - 6/0.5
     - 3/0.15
     - 1.5/0.5
     - 0.84/0.5
     - 0.84/0.25
   * - A2
     - 2/1.5
     - 1.5/0.15
     - 1.5/0.5
     - 1/0.5
     - 0.42/0.25
   * - A3
     - 3/1
     - 1.5/0.15
     - 1/0.5
     - 1/0.15
     - 0.42/0.25
   * - A4
     - 2/1.5
     - 0.6/0.15
     - 1.5/0.5
     - 1/0.5
     - 0.42/0.25
   * - A5
     - 3/1
     - 1.5/0.15
     - 1/0.5
     - 1/0.15
     - 1/0.25
   * - A6
     - 3/1
     - 1.5/0.25
     - 1/0.5
     - 1/0.15
     - 1/0.25

Each was run with ``python3 scripts/sense_alone.py --corner CORNER --cell
FILE`` on commit c2a87b7 with the testbench of this attempt added. The
results are listed below (energies in fJ, delays in ps, leakage in pA
with ``dout`` at 0 and at 1).

.. list-table:: Grounded-pair candidates alone
   :header-rows: 1

   * - Name
     - Corner
     - Decision
     - Output flip
     - Kickback (mV)
     - Delay fall, rise
     - Split (mV)
     - Leakage
   * - CI-9 amplifier
     - tt
     - 188.6
     - 112.1
     - 509.7
     - 750, 835
     - 79, 86
     - 3.69, 3.56
   * - CI-9 amplifier
     - ff_hot
     - 237.0
     - 151.6
     - 606.1
     - 588, 662
     - 79, 86
     - 41.2, 46.4
   * - CI-9 amplifier
     - ss_cold
     - 145.7
     - 81.8
     - 412.4
     - 1075, 1185
     - 78, 86
     - 2.80, 2.84
   * - A1
     - tt
     - 77.0
     - 61.4
     - 7.4
     - 1005, 828
     - 58
     - 3.58, 6.91
   * - A2
     - tt
     - 69.2
     - 59.7
     - 30.4
     - 1259, 1108
     - 60
     - 7.27, 4.18
   * - A3
     - tt
     - 55.8
     - 57.9
     - 17.3
     - 833, 733
     - 59
     - 4.10, 7.27
   * - A4
     - tt
     - 64.4
     - 59.3
     - 23.6
     - 1439, 1267
     - 60
     - 6.62, 3.37
   * - A5
     - tt
     - 59.9
     - 58.9
     - 17.9
     - 670, 667
     - 59
     - 1.19, 1.19
   * - A5
     - ff_hot
     - 102.2
     - 78.1
     - 27.3
     - 505, 496
     - 59
     - 171.6, 174.5
   * - A6
     - tt
     - 59.9
     - 60.1
     - 17.3
     - 714, 710
     - 59
     - 0.31, 0.64
   * - A6
     - ff_hot
     - 101.2
     - 79.9
     - 26.3
     - 546, 533
     - 59
     - 29.5, 29.5
   * - A6
     - ss_cold
     - 41.0
     - 46.9
     - 9.0
     - 1437, 1445
     - 59
     - 0.58, 2.60

In A1 the pair, at a gate voltage near ``vdd``, drained ``x_t`` and
``x_c`` within 0.1 ns of ``sae``, and both latch outputs fell together
to about 0.7 V before the latch resolved. The set buffer half switched
on that common dip, so ``dout`` rose to 0.67 V in a read that should
have held 0, and the output latch drew 60 fJ even when ``dout`` held.
A longer pair (A2 to A6) slows that fall and a short p latch (A3 on)
resolves it. The 0.42 um pfets held off in standby leaked 3 to 6 pA by
GIDL (A3), which 1 um devices removed (A5). With switches at
L = 0.15 um the amplifier leaked 172 pA at ff_hot (A5), and at 0.25 um
29.5 pA (A6), against 41 to 46 pA for the CI-9 amplifier.

A6 met the energy, kickback, tt delay and leakage aims, but it failed
the offset. The offset testbench was run on it with ``sae_load`` set
to 15 times 6.4 fF plus 12 fF (the ``sae`` load measured on A5; A6
measured 8.1 fF):
``signoff sim signoff/bausteinsram.toml offset --corner ss_cold
--schematic`` gave -9.5 mV (``dout`` preset 0) and -0.6 mV (preset 1)
nominally, 8.8 mV of hysteresis, and a decision of 1337 ps against
1148 ps for the CI-9 amplifier. Over 50 samples 46 runs could not
bracket the flip point within the testbench's 80 mV bounds, and the
four that did gave -77.5, -51.5, -32.3 and -19.8 mV.

The cause is the pair's operating point. With its gate on a bitline
near ``vdd`` and its source grounded, its overdrive is about 1 V, so
its current per unit of transconductance is large. The mismatch of its
current factor is then referred to the input at half that overdrive,
and the switches, which limit the current, hold the pair in triode,
where their threshold mismatch reaches the input multiplied by the
ratio of the overdrive to the pair's drain voltage. The pair also
carries its full channel capacitance on each bitline (about 25 fF at
3 um2), which cut the split to 59 mV where the CI-9 pair gives 79
to 86 mV. In the macro that load would slow the bitlines and part them
from the replica bitline. The grounded pair would need an area at
least several times larger to approach 20 mV, with that much more
bitline load, so it was not pursued.

A two-stage (double-tail) amplifier whose first stage is such a pair
has the same overdrive and the same referral, and was not simulated.

3.2 Output latch on the CI-9 amplifier
--------------------------------------

The output latch was then tried behind the CI-9 latch and input
pair, where the offset is known. Cross-coupled nor gates fed by two
equal buffers (B1) switched without a fight but put one more stage in
the falling edge: 69.5 fJ a flip at tt with edges of 943 and 749 ps,
and 77.0 fJ with 834 and 775 ps when the slow pull-up was doubled (B2).
The latch of section 1, with ``Xrst`` on ``out_c`` (C1), gave both edges
within 18 ps. Two cuts of that latch had been tried on A6 before:
keeper and driver devices at W = 0.55 um saved 11 fJ a flip at tt but
leaked 88 pA at ff_hot (A7), and ``dout`` used as the keeper's node saved
8 fJ a flip but put the output pin inside the loop (A8), so neither was
kept.

3.3 Input pair's drains left without precharge
----------------------------------------------

With the output latch of C1, the two pfets that precharged ``x_t`` and
``x_c`` were removed (C2). Those nodes then rise only through the n latch
to about a threshold below ``vdd``, and the tail follows them, so the
charge that the precharge put back into the drains, the tail and the
pair's channel on every read is saved. C2 took 168.7 fJ a decision at
tt (187.9 fJ for C1) and 5.0 fF of ``sae`` load (6.0 fF). Its figures
alone at tt show 6.8 and 7.3 pA of leakage, because the floating drains
still settle after 100 us. The slice's own standby testbench
(``signoff sim signoff/bausteinsram.toml standby --corner tt
--schematic`` in a copy with C2) gave 0.01782 nA of core leakage against
0.01783 nA with C1, so the higher figure is the testbench's settling
and not the slice's leakage.

4 Results
=========

C2 is committed as ``cells/bsram_sense_amp.sp``. Its figures alone,
from ``python3 scripts/sense_alone.py --corner CORNER`` on that cell,
are listed below beside C1 and the amplifier of run CI-9. Energies are
in fJ, delays in ps and leakage in pA.

.. list-table:: Amplifier alone
   :header-rows: 1

   * - Figure
     - Corner
     - CI-9 amplifier
     - C1
     - C2
     - Aim
   * - Decision
     - tt
     - 188.6
     - 187.9
     - 168.7
     - 100
   * - Decision
     - ff_hot
     - 237.0
     - 235.7
     - 214.8
     - 
   * - Output latch, a flip
     - tt
     - 112.1
     - 60.4
     - 59.1
     - 40
   * - Output latch, a hold
     - tt
     - 11.0
     - 7.1
     - 7.3
     - 
   * - Kickback (mV)
     - tt
     - 509.7
     - 509.7
     - 487.3
     - 50
   * - Bitline recharge less the split's own
     - tt
     - 0.9
     - 0.9
     - 2.1
     - 
   * - Split left by a 110 mV draw, reads 0 and 1 (mV)
     - tt
     - 79, 86
     - 79, 86
     - 70, 84
     - 
   * - ``sae`` to ``dout``, fall and rise
     - tt
     - 750, 835
     - 782, 800
     - 745, 790
     - 800, within 50 of each other
   * - ``sae`` to ``dout``, fall and rise
     - ss_cold
     - 1075, 1185
     - 1118, 1166
     - 1055, 1129
     - 1185
   * - ``sae`` to ``dout``, fall and rise
     - sf_cold
     - 
     - 997, 1071
     - 941, 1050
     - 
   * - ``sae`` to ``dout``, fall and rise
     - fs_hot
     - 
     - 1042, 1016
     - 992, 1000
     - 
   * - ``sae`` to ``dout``, fall and rise
     - ff_hot
     - 588, 662
     - 615, 624
     - 582, 612
     - 
   * - Leakage, ``dout`` 0 and 1
     - tt
     - 3.69, 3.56
     - 3.23, 3.61
     - 6.83, 7.34
     - CI-9
   * - Leakage, ``dout`` 0 and 1
     - ff_hot
     - 41.2, 46.4
     - 39.3, 42.7
     - 40.0, 43.0
     - CI-9
   * - ``sae`` load (fF)
     - tt
     - 5.98
     - 5.99
     - 5.00
     - 

The leakage of C2 at tt is the settling described in section 3.3. The
slice's standby testbench, run with ``--schematic`` on the committed
cell, gave the figures below.

.. list-table:: Core standby leakage of the schematic slice (nA)
   :header-rows: 1

   * - Corner
     - CI-9 amplifier (README, schematic)
     - C1
     - C2
   * - tt
     - 0.0180
     - 0.01783
     - 0.01782
   * - ff_hot
     - 2.37
     - 2.334
     - 2.331

The offset rows, from ``signoff sim signoff/bausteinsram.toml offset
--corner CORNER --schematic`` over 50 samples, are listed below. The
testbench was not changed: C1 and C2 keep ``out_t`` and ``out_c`` and
the presets reach them as before, and the ``sae`` load of 4.9 fF an
amplifier lies between the two candidates' loads.

.. list-table:: Offset, 3 sigma about the mean, 50 samples, limit 20 mV
   :header-rows: 1

   * - Corner
     - Amplifier
     - ``dout`` preset 0 (mV)
     - ``dout`` preset 1 (mV)
     - Sigma (mV)
     - Decision on 100 mV (ps)
   * - ss_cold
     - CI-9
     - -13.9 to 12.9, either preset
     - 
     - 
     - 1148 (nominal)
   * - ss_cold
     - C1
     - -14.2 to 12.7
     - -13.7 to 12.7
     - 4.48, 4.40
     - 1104 to 1171
   * - ss_cold
     - C2
     - -14.1 to 13.8
     - -14.3 to 14.4
     - 4.66, 4.78
     - 1013 to 1070
   * - sf_cold
     - CI-9
     - -15.1 to 14.1, either preset
     - 
     - 
     - 
   * - sf_cold
     - C1
     - -14.7 to 13.2
     - -14.7 to 13.8
     - 4.66, 4.75
     - 1012 to 1080
   * - sf_cold
     - C2
     - -14.4 to 14.1
     - -14.6 to 14.8
     - 4.75, 4.90
     - 920 to 996

The planted slip of the input pair (``Xin_c`` at L = 0.45 um) was
applied to a copy of the tree with C2 and simulated the same way at
ss_cold. The preset-0 offset then spread from -4.4 to 24.4 mV at
3 sigma, so the sense_offset row fails as it must. With C1 the same
slip gave 2.6 to 30.2 mV.

The macro was then simulated with C2 in the schematic slice, which
carries no wire capacitance, beside the same runs on commit c2a87b7
(the amplifier of run CI-9), with ``signoff sim
signoff/bausteinsram.toml BENCH --corner CORNER --schematic``.

.. list-table:: Macro with the schematic slice
   :header-rows: 1

   * - Figure
     - Corner
     - c2a87b7
     - C2
   * - Read energy per word (pJ)
     - tt
     - 8.556
     - 7.389
   * - Write energy per word (pJ)
     - tt
     - 4.716
     - 4.776
   * - Idle cycle energy (pJ)
     - tt
     - 0.576
     - 0.608
   * - Function, bit errors
     - tt
     - 0
     - 0
   * - ``dout`` bits that move in writes
     - tt
     - 0
     - 0
   * - Split at ``sae``, smallest to largest (mV)
     - tt
     - 894 to 994
     - 730 to 938
   * - Function, bit errors
     - sf_cold
     - 0
     - 0
   * - Split at ``sae``, smallest to largest (mV)
     - sf_cold
     - 582 to 704
     - 390 to 571
   * - Read access (ns)
     - ss_cold
     - 3.13 (commit 8ad8e9f, README section 1.1)
     - 3.077

The largest split misses the 600 mV row on the schematic slice with
either amplifier, because that slice has no bitline wire. The smallest
split fell by 164 mV at tt. The amplifier-alone testbench shows the
same trend (a 110 mV draw leaves 70 mV in place of 79 mV on a read of
0), which points at a larger load of the input pair on the bitlines
while its drains float. The cause was not traced further. At sf_cold
the smallest split fell by 192 mV on the schematic slice, so the
smallest split on the drawn slice (170 mV in run CI-9 against a 60 mV
row) must be checked again once it is redrawn.

5 Aims not met
==============

The decision energy (168.7 fJ at tt against 100 fJ), the kickback
(487 mV against 50 mV) and the output latch's energy a flip (59.1 fJ
against 40 fJ) miss their aims. About 22 fJ of each flip is the
``dout`` load itself. Kickback and decision energy are those of the
CI-9 latch and pair less the drain precharge: an amplifier that
keeps its input devices' channel charge needs those devices to work
at a small overdrive, which a pair whose gates sit on bitlines near
``vdd`` and whose sources are grounded does not give. A source held near
its operating level through the idle phase, or pfet inputs with the
bitlines precharged below ``vdd``, are the directions left.

The two ``dout`` edges lie 45 ps apart at tt, but 73 ps at ss_cold and
109 ps at sf_cold, where the pfet ``Xrst`` is slowest.

The layout of the slice still follows the amplifier of run CI-9, so the
layout script stops on the devices that C2 removed, and every figure
above is from the schematic.

6 Input pair at 2 um2
=====================

After this record the input pair of C2 was reduced to 4/0.5 um, the
least area that keeps the offset rows, and the slice was redrawn for the
new cell. The amplifier alone at tt (``scripts/sense_alone.py``) then
took 146.8 fJ a decision against 168.7 fJ, kicked the bitlines by
380 mV against 487 mV, and gave ``sae`` to ``dout`` in 732 and 769 ps.
The offset rows over 50 samples (``signoff sim ... offset
--schematic``) gave -17.1 to 17.1 mV at ss_cold and -17.4 to 17.2 mV at
sf_cold, against 20 mV. The macro with this amplifier on the drawn
slice is read energy attempt 5.
