// ----------------------------------------------------------------------
// bsram_sequencer.sv   access phases and standby control
// ----------------------------------------------------------------------

module bsram_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ce,
  input  logic        we,
  input  logic        sleep,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        sae,
  input  logic        wl_far,
  output logic [3:0]  addr_q,
  output logic [15:0] din_q,
  output logic        wl_en,
  output logic        write_en,
  output logic        pre_n,
  output logic        sense,
  output logic        awake
);

  logic access_request, read_request, write_request;
  logic access_clk, read_clk, write_clk;
  logic run, enable, read_open, wordline_off;
  logic awake_q, hold, hold_data, data_open;

  // ----------------------------------------------------------------------
  // Requests, latched in the low phase
  // ----------------------------------------------------------------------

  assign access_request = ce & ~sleep;
  assign read_request   = ce & ~we & ~sleep;
  assign write_request  = ce &  we & ~sleep;

  sky130_fd_sc_hd__dlclkp_1 access_gate (.CLK(clk), .GATE(access_request), .GCLK(access_clk));
  sky130_fd_sc_hd__dlclkp_1 read_gate   (.CLK(clk), .GATE(read_request),   .GCLK(read_clk));
  sky130_fd_sc_hd__dlclkp_1 write_gate  (.CLK(clk), .GATE(write_request),  .GCLK(write_clk));

  // ----------------------------------------------------------------------
  // Reset and standby
  // ----------------------------------------------------------------------

  // The run latch is cleared at once by rst_n but set only while clk is
  // low, so a reset released in the high phase cannot reopen a wordline
  // from a request latched before the reset.
  sky130_fd_sc_hd__dlrtn_1 run_latch (.D(rst_n), .GATE_N(clk), .RESET_B(rst_n), .Q(run));

  // Reset turns the footers off, so a reset in a stopped-clock standby
  // draws no core current. The first edge after it that samples sleep low
  // wakes the macro, and an access at that edge waits for awake_far.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      awake_q <= 1'b0;
    else
      awake_q <= ~sleep;

  sky130_fd_sc_hd__buf_16 awake_driver (.A(awake_q), .X(awake));

  // Taken from the buffered awake, so no phase output rises before it
  assign enable    = rst_n & run & awake;
  assign read_open = enable & ~sae;

  // ----------------------------------------------------------------------
  // Phase outputs
  // ----------------------------------------------------------------------

  // Instantiated to fix their structure and drive strength, because the
  // edge order of the four outputs rests on it. The wordline gate drives
  // only the second input of the wl_en gate, so drive 1 serves.
  sky130_fd_sc_hd__a22oi_1 wordline_gate (
    .A1(write_clk), .A2(enable), .B1(read_clk), .B2(read_open), .Y(wordline_off)
  );

  // sae ends a read's wordline through one nfet of this gate, because the
  // path through read_open took 1.2 ns and let the cell pull the low
  // bitline to ground. read_open still holds wl_en low after sae falls.
  sky130_fd_sc_hd__nor2_4 read_stop_gate (.A(sae), .B(wordline_off), .Y(wl_en));

  sky130_fd_sc_hd__and2_1 sense_gate (.A(read_clk), .B(enable), .X(sense));

  // pre_n holds until wl_far, the end of the dummy wordline, has fallen,
  // because wl_en falls several stages before the real wordlines do, and
  // until sae has fallen, so that no amplifier is enabled under precharge.
  // write_en waits for pre_n to rise and falls with wl_en, ahead of pre_n.
  // Taking write_en into pre_n as well would close a loop through the two
  // gates.
  sky130_fd_sc_hd__a2111o_4 precharge_gate (
    .A1(access_clk), .A2(enable), .B1(wl_en), .C1(wl_far), .D1(sae), .X(pre_n)
  );

  sky130_fd_sc_hd__and4_4 write_enable_gate (
    .A(write_clk), .B(enable), .C(wl_en), .D(pre_n), .X(write_en)
  );

  // ----------------------------------------------------------------------
  // Address and data latches
  // ----------------------------------------------------------------------

  // Open only while clk, pre_n and sleep are all low. pre_n keeps addr_q
  // and din_q still until the wordlines are down, and sleep keeps input
  // activity in standby away from the core. An access at the wake edge is
  // captured once sleep has fallen in the low phase before it. The data
  // latches open only under a write request or a reset, so din moving in
  // reads draws nothing from the write drivers, and din_q is known once
  // the reset has passed a low phase.
  assign data_open = we | ~rst_n;

  sky130_fd_sc_hd__or3_2  hold_gate      (.A(clk), .B(pre_n), .C(sleep), .X(hold));
  sky130_fd_sc_hd__or4b_2 data_hold_gate (.A(clk), .B(pre_n), .C(sleep), .D_N(data_open), .X(hold_data));

  always_latch
    if (!hold)
      addr_q <= addr;

  always_latch
    if (!hold_data)
      din_q <= din;

endmodule
