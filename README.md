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

RESULTS_TABLE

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
| clk | input | 1 | clock, may stop in standby |
| rst_n | input | 1 | asynchronous reset, active low; a reset during a write leaves that word undefined and keeps every other word |
| ce | input | 1 | access request |
| we | input | 1 | 1 writes `din`, 0 reads into `dout` |
| sleep | input | 1 | standby request, takes priority over `ce` |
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
