# bausteinsram

bausteinsram is a 256-bit synchronous single-port SRAM macro (16 words of
16 bits) on SKY130 1.8 V devices, for a battery-powered sensor node that
spends most of its life in standby. Its main figure is the standby leakage
of the core while every cell keeps its data. Each column of 16 long-channel
6T cells sits on a virtual ground `vgnd` with one nfet_01v8 footer to
`vss`. In standby the footers turn off, `vgnd` rises until the footer leaks
as much as the column, and the off devices see a negative gate-source
voltage.

```
 clk  rst_n  ce  we  sleep  addr[3:0]  din[15:0]
  |     |     |   |    |        |          |
+-v-----v-----v---v----v--------v----------v---------------+
| bsram_sequencer (40 sky130_fd_sc_hd cells)               |
| clock gates, address/data latches, standby, awake buffer |
+--+--------+---------+---------+--------+--------+-------+
   | addr_q | wl_en   | pre_n   | sense  | awake  | write_en, din_q
+--v--------v---------+--+      |   +----v------+ |      |
| bsram_predecoder x2    |<-awake_far | bsram_    | |      |
| bsram_wordline_driver  |      |   | sense_delay | |    |
| x16                    |      |   +----+------+ |      |
+--+---------------------+      |        | sae    |      |
   | wl[15:0]                   |        |        |      |
+--v----------------------------v--------v--------v------v--+
| 16 x bsram_column                                         |
|   bsram_precharge, 16 x bsram_bitcell, bsram_write_driver, |
|   bsram_sense_amp (with output latch), bsram_footer        |
+-------------------------------------+---------------------+
                                      | dout[15:0]
```

## 1 Results

Every figure below comes from run CI-16: `.ci/run` in a fresh clone of
commit 653cc7a with an empty HOME, on 2026-12-26, unless another run is
named. Every macro bench simulated 16 drawn column slices as extracted
(capacitance only), with the decoder, replica and sense timing from
their schematics, and the sequencer's kit cells as extracted by Magic
from the kit's layouts (capacitance and junction areas) with wire loads
from the kit's Liberty wire-load table. Read access, wake and read
energy were simulated with the testbenches' load of 10 fF and one
sky130_fd_sc_hd__inv_1 on each `dout`, and read energy grows with that
load. Sign-off prints such rows as met "on the schematic", because the
macro mixes schematic and extracted blocks; the run's netlists show the
extracted slice. The verdicts were `SIGNOFF OPEN` for
`signoff/bausteinsram.toml`, with the kickback and bitline-swing rows
and the planted pull-up slip as the open items, and `SIGNOFF PASS` for
the drawn slice's `signoff/bsram_column.toml`. Every open item is listed
in `signoff/pending`.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The binding and stretch rows of the specification are listed below.

| Row | Figure | Limit | Corner | Source |
|---|---|---|---|---|
| Function, whole macro | 0 bit errors | 0 | tt, ss_cold, ff_hot, fs_hot, sf_cold | extracted slices |
| Function, one column, 50 mismatch samples | 0 bit errors in every sample | 0 | ss_cold | extracted slice |
| Hold SNM in standby, mean - 3 sigma of 50 samples | 244.0 mV (sf_cold) to 341.3 mV (ff_hot) | at least 80 mV | all five | schematic cells |
| Standby core leakage, the worse latched data state | 0.0220 nA (`din_q` = 1) | at most 5 nA | tt | extracted slice |
| Standby core leakage, the worse latched data state | 2.40 nA (`din_q` = 0) | at most 500 nA | ff_hot | extracted slice |
| Leakage reduction by the footers (stretch), the lower data state | 12.7 (`din_q` = 1) | at least 10 | tt | extracted slice |
| Wake to valid read | 4.53 ns | at most 10 ns | ss_cold | extracted slices |
| Read access, clock to data | 3.30 ns | at most 8 ns | ss_cold | extracted slices |
| Read access (stretch) | 3.30 ns | at most 5 ns | ss_cold | extracted slices |
| Read energy per word, the read whose 16 outputs rise | 6.93 pJ | at most 7 pJ | tt | extracted slices |
| Model against extracted leakage, the worse data state | 3.2% (tt), 1.9% (ss_cold), 8.5% (ff_hot), 5.4% (fs_hot), 5.0% (sf_cold) | within 20% | all five | model against extracted slice |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 | none | Icarus, RTL and mapped netlist |
| Sequencer flow | 0 violations, setup slack 3.56 ns, hold slack 0.36 ns | 0 violations, slack at least 0 | slow and fast, 5% derate | OpenROAD and OpenSTA |

The energy bench measures a read whose 16 outputs all rise (word 15,
0xFFFF, after word 0, 0x0000), the costliest read, because a rising
`dout` takes its load's charge from `vdd`; a read whose 16 outputs all
fall costs 5.97 pJ. The rising read splits by group of blocks as
follows (tt): sense amplifiers 2.12 pJ, output latches and drivers with
their loads 1.45 pJ, sequencer and clock 1.04 pJ, bitline precharge and
the write driver's restore rail 0.75 pJ, sense delay and `sae` 0.65 pJ,
decoder and wordlines 0.53 pJ, replica bitline and dummy row 0.38 pJ.
The six attempts at this row are recorded in `doc/attempts/`.

The project's own rows hold the review cases, the clock limits and the
sense timing.

| Row | Figure | Limit | Corner |
|---|---|---|---|
| Reset in mid-write of word 15, errors in the other 15 words | 0 | 0 | fs_hot |
| `sae` ahead of the falling clock edge | 2.59 ns (ss_cold) to 3.77 ns (ff_hot) | at least 0 | all five |
| Largest bitline inequality at a rising clock edge | 0.72 mV (sf_cold) | at most 10 mV | all five |
| `dout` bits that move during write cycles | 0 | 0 | all five |
| Longest overlap of an open wordline with precharge on | 0 ns | 0 ns | all five |
| Longest overlap of precharge on with `sae` high | 0 ns | 0 ns | all five |
| Smallest bitline split at `sae` | 103.2 mV (sf_cold) | at least 60 mV | all five |
| Largest bitline split at `sae` | 357.0 mV (fs_hot) | at most 600 mV | all five |
| Lowest bitline of a read column between two precharges | **533.0 mV (ss_cold) to 824.7 mV (ff_hot), open**; three attempts | at least 1000 mV | all five |
| Kickback, largest drop of the high bitline while `sae` is high | **377.1 mV (fs_hot) to 547.5 mV (ff_hot), open**; three attempts | at most 50 mV | all five |
| Sense amplifier offset, 3 sigma about the mean, 50 samples, either preset | -17.4 to 17.1 mV (sf_cold), -17.0 to 17.1 mV (ss_cold) | within 20 mV | ss_cold, sf_cold |
| Sense amplifier offset without mismatch, output latch preset to 0 | -0.63 mV | within 5 mV | ss_cold, sf_cold |
| Macro `vdd` pin current after 10 s of standby, clock stopped | 0.243 nA | at most 5 nA | tt |
| Macro `vdd` pin current after 10 s of standby, clock stopped | 11.2 nA | at most 500 nA | ff_hot |
| Model against the macro's read access time | 5.2% (model 3.13 ns, macro 3.30 ns) | at most 20% | ss_cold |
| Model against extracted leakage with `din_q` = 1 in every column | 0.03% (ss_cold) to 8.5% (ff_hot) | within 20% | all five |
| Read energy of a word whose 16 outputs all rise | 6.93 pJ | at most 7 pJ | tt |

The two leakage rows judge the slice in both states of the write data
latch, which holds the last written bit through standby: with `din_q` =
1 the write driver's data inverter leaves its pfet off across the full
supply, with `din_q` = 0 its nfet. The pin current is the figure that a
system designer budgets for standby. It is about 11 times the core's at
tt, because the sequencer, predecoders, wordline drivers and sense delay
have no footer.

### 1.1 Drawn slice

The slice is drawn by `scripts/draw_column.py` and checked by
`signoff/bsram_column.toml` (KLayout and Magic DRC, netgen LVS,
capacitance extraction and its own standby rows). It is 3.12 um wide
at its pitch and covers 336.3 um2. The schematic slice, which carries no
wire capacitance, was last compared with the extracted one on the
earlier design of commit 8ad8e9f (read access 3.13 against 3.46 ns at
ss_cold, read energy 8.56 against 10.39 pJ at tt); that comparison was
not repeated on the present amplifier.

![Column slice](doc/bsram_column_layout.png)

### 1.2 Model and flow

The leakage model in `model/` solves for the `vgnd` at which the footer
leaks as much as the column's cells, from subthreshold and drain-body
terms fitted at each corner to kit devices of the design's own sizes
(`model/parameters.py`), and adds the periphery on the real supplies,
run once with the write data latch at 0 and once at 1, because the
latched bit sets which device of the write driver's data inverter is
off. The `model` bench compares each state with the extracted slice's
standby operating point in the same state and judges the worse one. The
access half of the model adds clock to wordline, the bitline's fall to
the split at `sae` and the sense and output delay. `sae` comes from the
replica bitline, modelled as the replica cells' current into their own
load until the detector trips, so the split is derived and not assumed.
Its terms come from block runs at the same corner
(`model/access_runs.py`). The bench runs the access half at ss_cold
only, together with the read testbench on the macro as its reference,
and at every point of `make model-sweep`.

The model bench's figures in run CI-16 are listed below, where the limit
is 20% at every corner and in both data states. The write driver's data
inverter sits on the real supplies, so `vgnd` is the same in both states
(428.05 and 428.06 mV in the standby bench at tt) and is given once.

| Corner | `din_q` | Model (nA) | Extracted slice (nA) | Error | Model `vgnd` (mV) | Slice `vgnd` (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.01783 | 0.01843 | 3.2% | 438 | 428 |
| tt | 1 | 0.02118 | 0.02178 | 2.7% | | |
| ss_cold | 0 | 0.0000151 | 0.0000148 | 1.9% | 730 | 729 |
| ss_cold | 1 | 0.001242 | 0.001242 | 0.03% | | |
| ff_hot | 0 | 2.214 | 2.401 | 7.8% | 68 | 90 |
| ff_hot | 1 | 2.017 | 2.204 | 8.5% | | |
| fs_hot | 0 | 1.266 | 1.338 | 5.4% | 26 | 29 |
| fs_hot | 1 | 1.274 | 1.347 | 5.4% | | |
| sf_cold | 0 | 0.000343 | 0.000360 | 5.0% | 579 | 556 |
| sf_cold | 1 | 0.001262 | 0.001281 | 1.5% | | |

The sweep of `make model-sweep MODEL_JOBS=6` on commit 24f8f3f
(2026-12-26) put the model within 0.1 to 11.5% of the extracted slice's
leakage, in the data state that leaks more, and within 2.9 to 5.0% of
the macro's read access at nine points of typical process (datasheet,
section 4).

The sequencer is placed and routed by the kit's OpenROAD flow scripts
(`flow/run.sh`, the `flow` bench) on sky130_fd_sc_hd, with the 10 ns
period and 5 ns high time, and timed by OpenSTA at the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate. The
outputs into the array carry loads taken from the macro netlist but no
output delay, so their timing is judged by the transistor benches. The
macro benches simulate the Yosys synthesis netlist of the sequencer, not
the flow's.

### 1.3 Run times

Run CI-16 took 39 min 18 s of wall time on 8 cores, over the
specification's aim of 30 minutes, and its runs summed to 263.3
core-minutes, each run folder counted from its first file to its last,
over the budget of 150 core-minutes for a CI machine of two cores. Both
are open in `signoff/pending` (row `ci_time`). The sums by bench are
listed below.

| Bench | Runs | Core-minutes |
|---|---|---|
| column | 50 | 136.6 |
| function | 5 | 57.6 |
| offset | 102 | 16.8 |
| hold | 250 | 9.4 |
| wake | 3 | 8.8 |
| reset | 1 | 5.6 |
| flow | 1 | 5.2 |
| planted pull-up and footer faults (model) | 10 | 5.6, 4.6 |
| model | 5 | 4.4 |
| energy, read | 1 each | 3.0, 1.8 |
| standby, the slice's own standby rows | 4 | 3.3 |
| planted amplifier fault (nominal offset) | 2 | 0.3 |

A column sample took about 164 s, against the architecture's share of
60 s and about 75 s in run CI-13 (143.7 core-minutes in all). The
design did not grow: on the machine of run CI-16 the column bench
without mismatch at ss_cold took 154 s on the design of run CI-13 and
140 s on the present one, side by side, and at tt the design of commit
a9cbb1d, whose deck comment gives 77 s, took 213 s. Looser solver
tolerances would save about 15% (attempt 6 of the CI time in
`doc/attempts/`).

## 2 Ports

Every input is sampled on the rising edge of `clk`. The access uses the
high phase and precharge the low phase. The clock below is the fastest
allowed at every corner, and every macro testbench runs at exactly these
values.

| Parameter | Value |
|---|---|
| Clock period, minimum | 10 ns |
| Clock high time, minimum | 5 ns |
| Clock low time, minimum | 5 ns |
| Input hold after the rising edge | 1 ns (testbenches move inputs 1 ns after the edge) |

The ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock, stopped in standby (the standby figures are taken with it stopped) |
| rst_n | input | 1 | asynchronous reset, active low; the footers stay off from reset until the first edge that samples `sleep = 0`, and a reset during a write leaves that word undefined and keeps every other word |
| ce | input | 1 | access request |
| we | input | 1 | 1 writes `din`, 0 reads into `dout` |
| sleep | input | 1 | standby request, takes priority over `ce`; to leave standby it falls at least 4 ns before the wake edge (with 1 ns, the wake read at ss_cold returns the word at the address held from before standby; datasheet, section 2.3) |
| addr | input | 4 | word address |
| din | input | 16 | write data |
| dout | output | 16 | read data, held until the next read and through standby |
| vdd, vss | supply | | 1.62 V to 1.98 V, -40 C to 85 C |

The mode is set at each rising edge as follows.

| Mode | Condition at the edge | Footers | Bitlines | Wordlines | dout |
|---|---|---|---|---|---|
| Read | ce = 1, we = 0, sleep = 0 | on | precharged, split by the cell | one pulse, ended by `sae` | new word |
| Write | ce = 1, we = 1, sleep = 0 | on | driven while `write_en` is high | one pulse in the high phase | held |
| Idle | ce = 0, sleep = 0 | on | precharged | low | held |
| Standby | sleep = 1 | off | precharged | low | held |

Standby ends at the edge that samples `sleep = 0`, and an access requested
at that edge is carried out. The predecoders wait for `awake_far`, the far
end of the footer line, so no wordline opens before every footer is on.
The address and data latches stay shut while `sleep` is high, so inputs
may move freely in standby. The access at the wake edge captures its
address and data in the low phase before that edge, after `sleep` has
fallen.

Within a cycle, precharge is released and the latches reopen only after
the dummy row's wordline (`wl_far`) has fallen, and `sae` fires from a
replica bitline of two cells, so the split at `sae` tracks the cell's
read current. In a read `sae` also closes the wordline, and precharge
waits until `sae` has fallen. The data latches open only for writes
(and during reset). The output latch takes data only while `sae` is
high, so `dout` never moves in a write.

## 3 Commands

The project needs `signoff`, the sign-off command installed on the
design machines. It judges the benches against the locked limits and
prints a verdict on its last line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the sequencer netlist and the stimulus, then runs every macro and slice bench at the typical corner and prints its figures |
| `make signoff` | builds everything and runs the whole sign-off, `signoff run signoff/bausteinsram.toml` |
| `make test` | unit tests of the measurement, netlist and stimulus scripts |
| `make sense-alone` | the sense amplifier alone at one corner (`CORNER=tt` by default), with its energy, kickback and delay |
| `make model-sweep model-plot` | the model bench at nine points of temperature and supply, and the model curves in `doc/` |
| `bash .ci/run` | the test command: installs what it uses, builds, runs the unit and logic tests and the whole sign-off, and fails unless the verdict is `SIGNOFF OPEN` or `SIGNOFF PASS` |

`make CORNER=ss_cold typical` runs the same benches at another corner.

## 4 Files

| Path | Contents |
|---|---|
| `cells/` | hand-written leaf blocks, one subcircuit a file; `bsram_column.sp`, `bsram_replica.sp` and `bausteinsram.sp` are written by `scripts/make_netlists.py` |
| `scripts/draw_column.py` | the gdstk layout of the column slice, sized from the cell netlists (`make gds`) |
| `rtl/bsram_sequencer.sv` | the sequencer, synthesised by `scripts/synth.tcl` and written to SPICE by `scripts/netlist_from_json.py` |
| `scripts/extract_cells.py` | the sequencer's kit cells extracted from the kit's layouts with Magic (capacitance, junction areas), which the sequencer netlists instantiate with wire loads from the kit's Liberty wire-load table |
| `flow/` | the kit's OpenROAD flow for the sequencer and its constraints, the `flow` bench |
| `model/` | the standby leakage and read access model and its fit, run by the `model` bench (`benches/model.py`) and `make model-sweep` |
| `benches/` | ngspice testbenches, one for each figure prefix of the limits, `measure.py`, which reads their output, and `energy.py`, which splits the macro's supply by block for the energy bench |
| `scripts/make_stimulus.py` | input waveforms and expected data of the macro testbenches |
| `scripts/crossings.py` | the shortest benches at the crossings of the ranges (`make crossings`, outside CI) |
| `scripts/sense_alone.py` | runs `benches/sense_alone.sp`, the sense amplifier alone with split supplies (`make sense-alone`, outside CI) |
| `signoff/` | the models configuration of the macro, the drawn slice's analog configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | datasheet, design review, design failures, crossings, attempt records and plots |

The Python packages used are pinned in `requirements.txt`.
