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

Every figure below comes from run CI-1: the whole `signoff run` inside
`.ci/run`, in a fresh clone of commit b558e5a with an empty HOME, on
2026-12-24. Its verdict was `SIGNOFF OPEN`, with every failure on the
pending list (the verdict check of that `.ci/run` then misread the line,
which is mended). All figures come from the schematic, with junction
areas and estimated wire loads. No layout is drawn yet, so the rows that
the specification holds on the extracted slice are met on the schematic
only, and stay listed in `signoff/pending`.

The binding and stretch rows of the specification are listed below.

| Row | Figure | Limit | Corner | Source |
|---|---|---|---|---|
| Function, whole macro | 0 bit errors | 0 | tt, ss_cold, ff_hot, fs_hot, sf_cold | schematic |
| Function, one column, 50 mismatch samples | 0 bit errors in every sample; smallest split at `sae` 1283 mV | 0 | ss_cold | schematic |
| Hold SNM in standby, mean - 3 sigma of 50 samples | 250.5 mV (fs_hot); 254.7 (sf_cold), 260.3 (ss_cold), 302.3 (tt), 341.2 (ff_hot) | at least 80 mV | all five | schematic |
| Standby core leakage | 0.0248 nA | at most 5 nA | tt | schematic, not yet extracted |
| Standby core leakage | 2.54 nA | at most 500 nA | ff_hot | schematic, not yet extracted |
| Leakage reduction by the footers (stretch) | 12.7 | at least 10 | tt | schematic |
| Wake to valid read | 4.10 ns | at most 10 ns | ss_cold | schematic |
| Read access, clock to data | 3.12 ns | at most 8 ns | ss_cold | schematic, not yet extracted |
| Read access (stretch) | 3.12 ns | at most 5 ns | ss_cold | schematic, not yet extracted |
| Read energy per word | 4.89 pJ | at most 7 pJ | tt | schematic, not yet extracted |
| Model against extracted leakage | not built | within 20% | all five | pending |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 | none | Icarus, RTL and mapped netlist |
| Sequencer flow, violations and slack | not built | 0 violations, slack at least 0 | slow and fast | pending |

The project's own rows hold the review cases and the clock limits.

| Row | Figure | Limit | Corner |
|---|---|---|---|
| Reset in mid-write of word 15, errors in the other 15 words | 0 | 0 | fs_hot |
| `sae` ahead of the falling clock edge | 2.91 ns (ss_cold) to 3.87 ns (ff_hot) | at least 0 | all five |
| Largest bitline inequality at a rising clock edge | 0.10 mV (sf_cold) | at most 10 mV | all five |

Other figures printed beside the rows in the same run are listed below.

| Figure | Value | Corner |
|---|---|---|
| Clock to wordline at 50% | 1.34 ns | ss_cold |
| Smallest bitline split at `sae` (function) | 1313 mV (fs_hot) to 1742 mV (ff_hot) | all five |
| Highest `vgnd` during accesses, columns 0 and 15 | 29 mV (ff_hot), 22 mV (tt) | all five |
| `vgnd` at the wake edge after 10 s of standby | 683 mV | ss_cold |
| From the wake edge: `awake` at 90% at the last footer, `vgnd` under 50 mV, wordline at 50% | 1.13, 1.19, 2.40 ns | ss_cold |
| Idle cycle energy | 0.54 pJ | tt |
| Standby `vgnd` | 431 mV (tt), 123 mV (ff_hot) | tt, ff_hot |
| Fixture supply current in the standby bench, apart from the core | 0.067 nA (tt), 3.44 nA (ff_hot) | tt, ff_hot |

The read fires `sae` late, after the bitline has swung most of the
supply, so the read is robust but slower and costlier than it needs to
be. Tuning the sense delay is left for the corner work.

### 1.1 Run times

The function bench took 11 min 49 s at tt on one core (`signoff sim`,
2026-12-24). About 3 minutes of a macro run go to ngspice's expansion of
the kit's binned device models, which the kit places inside each device
subcircuit, and the rest to the transient. In CI-1 the whole `.ci/run`
took 31 min 38 s of wall time on 8 cores, of which the sign-off took
31.5 min. The longest items are the function bench at five corners and
the 50 mismatch samples of the column bench (about 2.5 min each). The
function bench at sf_cold took 23 minutes in CI-1 and ran past its
30-minute time-out in a second run, CI-2, on a fully loaded machine, so
the pattern benches are now allowed 60 minutes. With that allowance,
CI-3 (commit bea534f, fresh clone, empty HOME) passed in 32 min 42 s of
wall time with the verdict `SIGNOFF OPEN`. It gave every figure above
unchanged, and sf_cold took 23 minutes again.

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
| `cells/` | hand-written leaf blocks, one subcircuit a file; `bsram_column.sp` and `bausteinsram.sp` are written by `scripts/make_netlists.py` |
| `rtl/bsram_sequencer.sv` | the sequencer, synthesised by `scripts/synth.tcl` and written to SPICE by `scripts/netlist_from_json.py` |
| `benches/` | ngspice testbenches, one for each figure prefix of the limits, and `measure.py`, which reads their output |
| `scripts/make_stimulus.py` | input waveforms and expected data of the macro testbenches |
| `model/tables.py` | gm/ID, off-current and gate-delay tables of the kit devices (`make tables`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and attempt records |

The Python packages used are pinned in `requirements.txt`.
