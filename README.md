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
| bsram_sequencer (37 sky130_fd_sc_hd cells)               |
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

Every figure below comes from run CI-9: `.ci/run` in a fresh clone of
commit a4e9bc9 with an empty HOME, on 2026-12-25, unless another run is
named. Every macro bench simulated 16 drawn column slices as extracted
(capacitance only), with the sequencer, decoder, replica and sense
timing from their schematics. Sign-off prints such rows as met "on the
schematic", because the macro mixes schematic and extracted blocks; the
run's netlists show the extracted slice. The verdicts were `SIGNOFF
OPEN` for `signoff/bausteinsram.toml`, with the read energy and the
planted pull-up slip as the open items, and `SIGNOFF PASS` for the drawn
slice's `signoff/bsram_column.toml`. CI-8, on commit 4b75a39, gave the
same figures for every row except those of the function bench, which
gained device bypass in a4e9bc9. In CI-8 the fault check failed, because
the model bench stopped with no figure under the pull-up slip at two
corners (failure 6.7). That slip is now listed as a miss. CI-10, on
commit d722d0e, which differs from a4e9bc9 in documents and the wording
of one message of the model bench, gave every figure and verdict of
CI-9 unchanged.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The binding and stretch rows of the specification are listed below.

| Row | Figure | Limit | Corner | Source |
|---|---|---|---|---|
| Function, whole macro | 0 bit errors | 0 | tt, ss_cold, ff_hot, fs_hot, sf_cold | extracted slices |
| Function, one column, 50 mismatch samples | 0 bit errors in every sample | 0 | ss_cold | extracted slice |
| Hold SNM in standby, mean - 3 sigma of 50 samples | 244.0 mV (sf_cold) to 386.8 mV | at least 80 mV | all five | schematic cells |
| Standby core leakage | 0.0180 nA | at most 5 nA | tt | extracted slice |
| Standby core leakage | 2.46 nA | at most 500 nA | ff_hot | extracted slice |
| Leakage reduction by the footers (stretch) | 15.2 | at least 10 | tt | extracted slice |
| Wake to valid read | 4.26 ns | at most 10 ns | ss_cold | extracted slices |
| Read access, clock to data | 3.46 ns | at most 8 ns | ss_cold | extracted slices |
| Read access (stretch) | 3.46 ns | at most 5 ns | ss_cold | extracted slices |
| Read energy per word | **10.39 pJ, missed**; three attempts in `doc/attempts/`, best 8.50 pJ | at most 7 pJ | tt | extracted slices |
| Model against extracted leakage | 3.6% (tt), 10.3% (ss_cold), 4.5% (ff_hot), 6.0% (fs_hot), 0.7% (sf_cold) | within 20% | all five | model against extracted slice |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 | none | Icarus, RTL and mapped netlist |
| Sequencer flow | 0 violations, setup slack 2.57 ns, hold slack 0.32 ns | 0 violations, slack at least 0 | slow and fast, 5% derate | OpenROAD and OpenSTA |

The project's own rows hold the review cases, the clock limits and the
sense timing.

| Row | Figure | Limit | Corner |
|---|---|---|---|
| Reset in mid-write of word 15, errors in the other 15 words | 0 | 0 | fs_hot |
| `sae` ahead of the falling clock edge | 2.66 ns (ss_cold) to 3.75 ns (ff_hot) | at least 0 | all five |
| Largest bitline inequality at a rising clock edge | 0.93 mV (ss_cold) | at most 10 mV | all five |
| `dout` bits that move during write cycles | 0 | 0 | all five |
| Longest overlap of an open wordline with precharge on | 0 ns | 0 ns | all five |
| Smallest bitline split at `sae` | 169.9 mV (sf_cold) | at least 60 mV | all five |
| Largest bitline split at `sae` | 429.1 mV (ff_hot) | at most 600 mV | all five |
| Sense amplifier offset, 3 sigma about the mean, 50 samples, either preset | -15.1 to 14.1 mV (sf_cold), -13.9 to 12.9 mV (ss_cold) | within 20 mV | ss_cold, sf_cold |
| Macro `vdd` pin current after 10 s of standby, clock stopped | 0.224 nA | at most 5 nA | tt |
| Macro `vdd` pin current after 10 s of standby, clock stopped | 10.9 nA | at most 500 nA | ff_hot |
| Model against the macro's read access time | 1.2% (model 3.50 ns, macro 3.46 ns) | at most 20% | ss_cold |

The pin current is the figure that a system designer budgets for
standby. It is about twelve times the core's at tt, because the
sequencer, predecoders, wordline drivers and sense delay have no footer.

Other figures printed beside the rows in the same run are listed below.

| Figure | Value | Corner |
|---|---|---|
| Clock to wordline at 50% | 1.75 ns | ss_cold |
| Split at `sae`, smallest to largest | 170 to 229 mV (sf_cold), 258 to 317 mV (ss_cold), 358 to 411 mV (tt), 357 to 390 mV (fs_hot), 372 to 429 mV (ff_hot) | function bench |
| Highest `vgnd` during accesses, columns 0 and 15 | 14.1 mV (ss_cold), 8.2 mV (tt) | all five |
| `vgnd` at the wake edge after 10 s of standby | 662 mV | ss_cold |
| From the wake edge: `awake_far` at 90%, `vgnd` under 50 mV, wordline at 50% | 0.94, 0.99, 2.58 ns | ss_cold |
| Write energy per word, worst of two writes | 5.95 pJ | tt |
| Idle cycle energy | 0.58 pJ | tt |
| Standby `vgnd` | 428 mV (tt), 90 mV (ff_hot) | tt, ff_hot |

### 1.1 Schematic and extracted slice

The slice is drawn by `scripts/draw_column.py` and checked by
`signoff/bsram_column.toml` (KLayout and Magic DRC, netgen LVS,
capacitance extraction and its own standby rows). It is 3.12 um wide
and covers 350.4 um2. The table below sets the schematic slice, which
carries no wire capacitance, beside the extracted one.

The schematic figures come from `signoff sim ... --schematic` runs of
commit 8ad8e9f on 2026-12-24, each bench at its row's corner. Its cells
and its read, energy and standby benches equal those of a4e9bc9. The
energy run was made in a copy of commit 2f5a400, whose macro equals that
of 8ad8e9f.

| Figure | Corner | Schematic slice | Extracted slice | Extracted run |
|---|---|---|---|---|
| Read access | ss_cold | 3.13 ns | 3.46 ns | CI-5, CI-9 |
| Clock to wordline | ss_cold | 1.59 ns | 1.75 ns | CI-5, CI-9 |
| Read energy per word | tt | 8.56 pJ | 10.39 pJ | CI-5, CI-9 |
| Standby core leakage | tt | 0.0180 nA | 0.0180 nA | CI-5, CI-9 |
| Standby core leakage | ff_hot | 2.37 nA | 2.46 nA | CI-5, CI-9 |
| Reduction by the footers | tt | 15.3 | 15.2 | CI-5, CI-9 |

![Column slice](doc/bsram_column_layout.png)

### 1.2 Model and flow

The leakage model in `model/` solves for the `vgnd` at which the footer
leaks as much as the column's cells, from subthreshold and drain-body
terms fitted at each corner to kit devices of the design's own sizes
(`model/parameters.py`), and adds the periphery on the real supplies.
The `model` bench compares it with the extracted slice's standby
operating point. The access half of the model adds clock to wordline,
the bitline's fall to the split at `sae` and the sense and output delay.
`sae` comes from the replica bitline, modelled as the replica cells'
current into their own load until the detector trips, so the split is
derived and not assumed. Its terms come from block runs at the same
corner (`model/access_runs.py`). The bench runs the access half at
ss_cold only, together with the read testbench on the macro as its
reference, and at every point of `make model-sweep`.

The table below lists the model bench's figures in run CI-9, where the
limit is 20% at every corner.

| Corner | Model (nA) | Extracted slice (nA) | Model `vgnd` (mV) | Slice `vgnd` (mV) | Error |
|---|---|---|---|---|---|
| tt | 0.01731 | 0.01795 | 441 | 428 | 3.6% |
| ss_cold | 0.0000526 | 0.0000477 | 1009 | 728 | 10.3% |
| ff_hot | 2.348 | 2.458 | 108 | 90 | 4.5% |
| fs_hot | 1.251 | 1.330 | 26 | 29 | 6.0% |
| sf_cold | 0.000224 | 0.000222 | 682 | 557 | 0.7% |

At ss_cold the access half puts the read access at 3.50 ns against the
macro read testbench's 3.46 ns (1.2%, limit 20%), with clock to wordline
at 1.73 ns against 1.75 ns. At the cold corners the slice leaks tens to
hundreds of fA, and the model's `vgnd` lies 125 to 281 mV above the
slice's. The periphery carries most of the model's current there (84% at
ss_cold and 59% at sf_cold), so the error stays within the limit
although `vgnd` is off.

The sequencer is placed and routed by the kit's OpenROAD flow scripts
(`flow/run.sh`, the `flow` bench) on sky130_fd_sc_hd, with the 10 ns
period and 5 ns high time, and timed by OpenSTA at the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate. The
outputs into the array carry loads taken from the macro netlist but no
output delay, so their timing is judged by the transistor benches. The
macro benches simulate the Yosys synthesis netlist of the sequencer, not
the flow's.

In CI-9 the flow bench printed 0 route violations, a worst setup slack
of 2.57 ns and a worst hold slack of 0.32 ns (slow corner), and took
1.1 minutes.

### 1.3 Run times

Run CI-9 took 30 min 2 s of wall time on an otherwise idle machine,
against the specification's aim of 30 minutes: 23 min 29 s for the spec
check and 6 min 14 s for the fault check of `signoff/bausteinsram.toml`,
and 19 s for the build, the unit and logic tests and
`signoff/bsram_column.toml` together. The times below are summed
over each bench's runs in the spec check.

| Bench | Runs | Summed wall time (min) | Longest run (min) |
|---|---|---|---|
| column | 50 | 92.6 | 2.3 |
| function | 5 | 45.1 | 12.6 (sf_cold) |
| offset | 100 | 12.9 | 0.2 |
| hold | 250 | 7.3 | 0.1 |
| wake | 3 | 6.7 | 2.4 (ss_cold) |
| reset | 1 | 3.7 | 3.7 |
| model | 5 | 2.8 | 2.2 (ss_cold) |
| read, energy, flow | 1 each | 1.5, 1.3, 1.1 | |
| standby | 2 | 0.3 | 0.2 |

The fault check gives each of its three faults 8 // 3 = 2 cores, so the
planted amplifier fault's 100 offset runs (12.3 CPU-minutes) ran two
at a time for 6.2 minutes, while the other two faults were done after
2 minutes. The same benches run at different speeds from one machine
start to the next. Run CI-8, on commit 4b75a39 without device bypass in
the function bench, took 39 min 30 s, and its column samples summed to
120 minutes against 92.6 here. Run CI-10 repeated the work of CI-9 on
the same machine and took 36 min 51 s: 26 min 31 s for the spec check,
whose runs summed to 194 minutes (column 100.3, function 47.6), and
9 min 49 s for the fault check. The time target stays listed in
`signoff/pending`, with three attempts recorded.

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
| sleep | input | 1 | standby request, takes priority over `ce`; to leave standby it falls in the low phase before the wake edge |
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
read current. The output latch takes data only while `sae` is high, so
`dout` never moves in a write.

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
| `bash .ci/run` | the test command: installs what it uses, builds, runs the unit and logic tests and the whole sign-off, and fails unless the verdict is `SIGNOFF OPEN` or `SIGNOFF PASS` |

`make CORNER=ss_cold typical` runs the same benches at another corner.

## 4 Files

| Path | Contents |
|---|---|
| `cells/` | hand-written leaf blocks, one subcircuit a file; `bsram_column.sp`, `bsram_replica.sp` and `bausteinsram.sp` are written by `scripts/make_netlists.py` |
| `scripts/draw_column.py` | the gdstk layout of the column slice, sized from the cell netlists (`make gds`) |
| `rtl/bsram_sequencer.sv` | the sequencer, synthesised by `scripts/synth.tcl` and written to SPICE by `scripts/netlist_from_json.py` |
| `flow/` | the kit's OpenROAD flow for the sequencer and its constraints, the `flow` bench |
| `model/` | the standby leakage and read access model and its fit, run by the `model` bench (`benches/model.py`) and `make model-sweep` |
| `benches/` | ngspice testbenches, one for each figure prefix of the limits, and `measure.py`, which reads their output |
| `scripts/make_stimulus.py` | input waveforms and expected data of the macro testbenches |
| `scripts/crossings.py` | the shortest benches at the crossings of the ranges (`make crossings`, outside CI) |
| `signoff/` | the models configuration of the macro, the drawn slice's analog configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `doc/` | datasheet, design review, design failures, crossings, attempt records and plots |

The Python packages used are pinned in `requirements.txt`.
