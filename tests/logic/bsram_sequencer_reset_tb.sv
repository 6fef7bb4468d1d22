// ----------------------------------------------------------------------
// bsram_sequencer_reset_tb.sv   known outputs after power-up reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module bsram_sequencer_reset_tb;

  localparam real PERIOD       = 20.0;
  localparam real SAE_DELAY    = 2.0;
  localparam real WL_FAR_DELAY = 3.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0, we = 1'b0, sleep = 1'b0;
  logic [3:0]  addr = 4'd9;
  logic [15:0] din = 16'h6C35;
  logic        sae = 1'b0;
  logic        wl_far = 1'b0;

  wire  [3:0]  addr_q;
  wire  [15:0] din_q;
  wire         wl_en, write_en, pre_n, sense, awake;

  bsram_sequencer dut (
    .clk(clk), .rst_n(rst_n), .ce(ce), .we(we), .sleep(sleep),
    .addr(addr), .din(din), .sae(sae), .wl_far(wl_far),
    .addr_q(addr_q), .din_q(din_q), .wl_en(wl_en), .write_en(write_en),
    .pre_n(pre_n), .sense(sense), .awake(awake)
  );

  always #(PERIOD / 2) clk = ~clk;
  always @(sense) sae <= #(SAE_DELAY) sense;
  always @(wl_en) wl_far <= #(WL_FAR_DELAY) wl_en;

  int unknown_outputs = 0;
  int failures = 0;

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic count_unknown(input string when);
    logic [24:0] outputs;
    outputs = {addr_q, din_q, wl_en, write_en, pre_n, sense, awake};
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown_outputs++;
    if ($isunknown(outputs))
      $display("UNKNOWN %s: addr_q=%b din_q=%b wl_en=%b write_en=%b pre_n=%b sense=%b awake=%b",
               when, addr_q, din_q, wl_en, write_en, pre_n, sense, awake);
  endtask

  task automatic expect_idle(input string when, input logic wanted_awake);
    if ({wl_en, write_en, pre_n, sense, awake} !== {4'b0000, wanted_awake}) begin
      failures++;
      $display("FAIL %s: wl_en=%b write_en=%b pre_n=%b sense=%b awake=%b, expected idle with awake=%b",
               when, wl_en, write_en, pre_n, sense, awake, wanted_awake);
    end
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  initial begin
    // Every register starts unknown, the clock runs through reset
    repeat (3) @(posedge clk);
    #5;
    count_unknown("in reset, high phase");
    expect_idle("in reset, high phase", 1'b0);
    @(negedge clk);
    #5;
    count_unknown("in reset, low phase");
    expect_idle("in reset, low phase", 1'b0);

    // Footers stay off until the first edge after the release
    #2 rst_n = 1'b1;
    #1;
    count_unknown("released, before the first edge");
    expect_idle("released, before the first edge", 1'b0);

    repeat (3) @(posedge clk);
    #5;
    count_unknown("idle after reset, high phase");
    expect_idle("idle after reset, high phase", 1'b1);
    if (addr_q !== addr || din_q !== din) begin
      failures++;
      $display("FAIL idle after reset: addr_q=%h din_q=%h, expected %h %h", addr_q, din_q, addr, din);
    end
    @(negedge clk);
    #5;
    count_unknown("idle after reset, low phase");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
