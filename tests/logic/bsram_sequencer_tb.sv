// ----------------------------------------------------------------------
// bsram_sequencer_tb.sv   self-checking testbench of the sequencer
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module bsram_sequencer_tb;

  localparam real PERIOD        = 20.0;
  localparam real INPUT_DELAY   = 3.0;
  localparam real SAE_DELAY     = 2.0;
  localparam real WL_FAR_DELAY  = 3.0;
  localparam int  SEED          = 20515;
  localparam int  TOGGLE_SEED   = 7411;
  localparam int  RANDOM_CYCLES = 600;

  typedef enum {NONE, IDLE, READ, WRITE, STANDBY} mode_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0, we = 1'b0, sleep = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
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

  int          failures = 0;
  int          seed = SEED;
  int          toggle_seed = TOGGLE_SEED;
  logic [3:0]  roll, random_addr;
  logic [15:0] random_din;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL %0.2f ns: %s", $realtime, what);
  endtask

  // ----------------------------------------------------------------------
  // Clock, sense delay and dummy wordline
  // ----------------------------------------------------------------------

  // The clock stops low when clock_run is cleared and resumes on the grid
  logic clock_run = 1'b1;
  always #(PERIOD / 2) if (clock_run || clk) clk = ~clk;

  always @(sense) sae <= #(SAE_DELAY) sense;

  // The far end of the dummy wordline lags wl_en on both edges
  always @(wl_en) wl_far <= #(WL_FAR_DELAY) wl_en;

  // ----------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------

  // Mirrors the run latch: cleared by reset, armed in the low phase
  logic  armed = 1'b0;
  always @(negedge rst_n) armed = 1'b0;
  always @(posedge rst_n) if (!clk) armed = 1'b1;
  always @(negedge clk)   if (rst_n) armed = 1'b1;

  mode_t       mode = NONE;
  logic        expected_awake = 1'b0;
  logic [3:0]  expected_addr;
  logic [15:0] expected_din;
  logic        reset_seen = 1'b0;
  logic        checking = 1'b0;
  int          wl_rises = 0, write_rises = 0, sense_rises = 0;

  always @(posedge wl_en)    wl_rises++;
  always @(posedge write_en) write_rises++;
  always @(posedge sense)    sense_rises++;
  always @(rst_n) reset_seen = 1'b1;

  function automatic string mode_name(mode_t value);
    case (value)
      IDLE:    return "idle";
      READ:    return "read";
      WRITE:   return "write";
      STANDBY: return "standby";
      default: return "reset";
    endcase
  endfunction

  task automatic expect_bit(input string name, input logic value, input logic wanted);
    if (value !== wanted)
      fail($sformatf("%s cycle: %s = %b, expected %b", mode_name(mode), name, value, wanted));
  endtask

  // Pulses of the cycle that just ended
  task automatic check_pulses;
    int wanted_wl, wanted_write, wanted_sense;
    wanted_wl    = (mode == READ || mode == WRITE);
    wanted_write = (mode == WRITE);
    wanted_sense = (mode == READ);
    if (reset_seen) begin
      if (wl_rises > wanted_wl || write_rises > wanted_write || sense_rises > wanted_sense)
        fail($sformatf("reset cycle: %0d wl_en, %0d write_en, %0d sense pulses",
                       wl_rises, write_rises, sense_rises));
    end else if (wl_rises != wanted_wl || write_rises != wanted_write || sense_rises != wanted_sense) begin
      fail($sformatf("%s cycle: %0d wl_en, %0d write_en, %0d sense pulses",
                     mode_name(mode), wl_rises, write_rises, sense_rises));
    end
  endtask

  always @(posedge clk) begin
    if (checking)
      check_pulses();
    wl_rises = 0;
    write_rises = 0;
    sense_rises = 0;
    reset_seen = !rst_n;

    if (!rst_n || !armed) mode = NONE;
    else if (sleep)       mode = STANDBY;
    else if (!ce)         mode = IDLE;
    else if (we)          mode = WRITE;
    else                  mode = READ;
    expected_awake = rst_n && !sleep;
    expected_addr  = addr;
    expected_din   = din;

    // Early in the high phase, after the registers have moved
    #1.5;
    if (checking && !reset_seen) begin
      expect_bit("awake", awake, expected_awake);
      expect_bit("wl_en", wl_en, mode == READ || mode == WRITE);
      expect_bit("write_en", write_en, mode == WRITE);
      expect_bit("sense", sense, mode == READ);
      expect_bit("pre_n", pre_n, mode == READ || mode == WRITE);
      if (mode == READ || mode == WRITE) begin
        if (addr_q !== expected_addr)
          fail($sformatf("%s cycle: addr_q = %h, expected %h", mode_name(mode), addr_q, expected_addr));
        if (mode == WRITE && din_q !== expected_din)
          fail($sformatf("write cycle: din_q = %h, expected %h", din_q, expected_din));
      end
    end

    // Late in the high phase, after sae
    #(PERIOD / 2 - 2.5);
    if (checking && !reset_seen) begin
      expect_bit("wl_en (late)", wl_en, mode == WRITE);
      expect_bit("write_en (late)", write_en, mode == WRITE);
      expect_bit("sense (late)", sense, mode == READ);
      expect_bit("pre_n (late)", pre_n, mode == READ || mode == WRITE);
    end
  end

  // A write's wordline falls with clk, so pre_n waits for wl_far, and a
  // read's pre_n waits for sae to fall
  always @(negedge clk) begin
    #1.5;
    if (checking) begin
      expect_bit("wl_en (low phase)", wl_en, 1'b0);
      expect_bit("write_en (low phase)", write_en, 1'b0);
      expect_bit("sense (low phase)", sense, 1'b0);
      expect_bit("pre_n (low phase, wl_far or sae)", pre_n,
                 (mode == WRITE || mode == READ) && !reset_seen);
    end

    #(WL_FAR_DELAY);
    if (checking) begin
      expect_bit("wl_far (low phase)", wl_far, 1'b0);
      expect_bit("pre_n (low phase)", pre_n, 1'b0);
    end
  end

  // ----------------------------------------------------------------------
  // Continuous checks
  // ----------------------------------------------------------------------

  logic        last_wl_en  = 1'b0;
  logic        last_wl_far = 1'b0;
  logic        last_sleep  = 1'b0;
  logic [19:0] last_held   = '0;

  always @(negedge pre_n) begin
    if (checking && wl_far !== 1'b0)
      fail("pre_n fell while wl_far is high");
    if (checking && sae !== 1'b0)
      fail("pre_n fell while sae is high");
  end

  initial begin
    #0.05;
    forever begin
      if (checking) begin
        if (write_en && !pre_n)
          fail("write_en high while pre_n is low");
        if (wl_en && !awake)
          fail("wl_en high while awake is low");
        if (write_en && !wl_en)
          fail("write_en high while wl_en is low");
        if (write_en && !awake)
          fail("write_en high while awake is low");
        if (wl_far && !pre_n)
          fail("pre_n low while wl_far is high");
        if (sae && !pre_n)
          fail("pre_n low while sae is high");
        if (wl_en && last_wl_en && {addr_q, din_q} !== last_held)
          fail($sformatf("addr_q/din_q moved under wl_en: %h -> %h", last_held, {addr_q, din_q}));
        if (wl_far && last_wl_far && {addr_q, din_q} !== last_held)
          fail($sformatf("addr_q/din_q moved under wl_far: %h -> %h", last_held, {addr_q, din_q}));
        if (sleep && last_sleep && {addr_q, din_q} !== last_held)
          fail($sformatf("addr_q/din_q moved under sleep: %h -> %h", last_held, {addr_q, din_q}));
      end
      last_wl_en  = wl_en;
      last_wl_far = wl_far;
      last_sleep  = sleep;
      last_held   = {addr_q, din_q};
      #0.1;
    end
  end

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------

  // Inputs change shortly after a rising edge and are sampled at the next
  task automatic request(input logic c, input logic w, input logic s,
                         input logic [3:0] a, input logic [15:0] d);
    @(posedge clk);
    #(INPUT_DELAY);
    ce = c; we = w; sleep = s; addr = a; din = d;
  endtask

  task automatic idle_cycles(input int count);
    repeat (count) request(1'b0, 1'b0, 1'b0, addr, din);
  endtask

  task automatic expect_now(input string what, input logic value, input logic wanted);
    if (value !== wanted)
      fail($sformatf("%s = %b, expected %b", what, value, wanted));
  endtask

  task automatic expect_held(input string what, input logic [3:0] wanted_addr,
                             input logic [15:0] wanted_din);
    if (addr_q !== wanted_addr || din_q !== wanted_din)
      fail($sformatf("%s: addr_q/din_q = %h/%h, expected %h/%h",
                     what, addr_q, din_q, wanted_addr, wanted_din));
  endtask

  // Moves every request input but sleep at random, off the clock grid
  task automatic toggle_inputs(input real duration);
    real stop_at;
    stop_at = $realtime + duration;
    while ($realtime + 2.3 < stop_at) begin
      #2.3;
      {ce, we, addr, din} = $random(toggle_seed);
    end
    #(stop_at - $realtime);
  endtask

  initial begin
    // Power-up reset, released in the low phase
    repeat (3) @(posedge clk);
    @(negedge clk);
    #2 rst_n = 1'b1;
    checking = 1'b1;

    // Write word 15, read word 0, and back
    request(1'b1, 1'b1, 1'b0, 4'd15, 16'hA5C3);
    request(1'b1, 1'b0, 1'b0, 4'd0,  16'h0000);
    request(1'b1, 1'b1, 1'b0, 4'd0,  16'h5A3C);
    request(1'b1, 1'b0, 1'b0, 4'd15, 16'hFFFF);
    idle_cycles(2);

    // Sleep over ce, entered with a write request
    request(1'b1, 1'b1, 1'b1, 4'd9, 16'h1234);
    @(posedge clk);
    #1.5;
    expect_now("sleep edge wl_en", wl_en, 1'b0);
    expect_now("sleep edge write_en", write_en, 1'b0);
    expect_now("sleep edge awake", awake, 1'b0);
    expect_now("sleep edge pre_n", pre_n, 1'b0);
    request(1'b1, 1'b0, 1'b1, 4'd3, 16'h4321);
    request(1'b1, 1'b1, 1'b1, 4'd5, 16'h0F0F);

    // Clock stopped low in standby
    @(negedge clk);
    clock_run = 1'b0;
    #(10 * PERIOD);
    expect_now("stopped clock awake", awake, 1'b0);
    expect_now("stopped clock pre_n", pre_n, 1'b0);
    expect_now("stopped clock wl_en", wl_en, 1'b0);
    ce = 1'b1; we = 1'b0; sleep = 1'b0; addr = 4'd6;
    #(PERIOD / 2 - 1.0);
    clock_run = 1'b1;

    // Read carried out at the wake edge
    @(posedge clk);
    #4.0;
    expect_now("wake edge awake", awake, 1'b1);
    expect_now("wake edge sense", sense, 1'b1);
    if (addr_q !== 4'd6)
      fail($sformatf("wake edge addr_q = %h, expected 6", addr_q));
    #3.0 ce = 1'b0;

    // Standby again, then a write at the wake edge
    request(1'b0, 1'b0, 1'b1, 4'd7, 16'h0000);
    request(1'b0, 1'b0, 1'b1, 4'd7, 16'h0000);
    request(1'b1, 1'b1, 1'b0, 4'd7, 16'hBEEF);
    @(posedge clk);
    #4.0;
    expect_now("wake edge write_en", write_en, 1'b1);
    expect_now("wake edge wl_en", wl_en, 1'b1);
    #3.0 ce = 1'b0;
    idle_cycles(1);

    // Reset in mid-write of word 15, released in the high phase
    request(1'b1, 1'b1, 1'b0, 4'd15, 16'hC0DE);
    @(posedge clk);
    #(INPUT_DELAY);
    ce = 1'b1; we = 1'b0; addr = 4'd0;
    #1.0;
    expect_now("write before reset wl_en", wl_en, 1'b1);
    rst_n = 1'b0;
    #0.5;
    expect_now("reset wl_en", wl_en, 1'b0);
    expect_now("reset write_en", write_en, 1'b0);
    expect_now("reset sense", sense, 1'b0);
    expect_now("reset pre_n, wl_far high", pre_n, 1'b1);
    if (addr_q !== 4'd15)
      fail($sformatf("reset moved addr_q to %h", addr_q));
    #2.0;
    expect_now("reset awake", awake, 1'b0);
    rst_n = 1'b1;
    #3.0;
    expect_now("after release wl_en", wl_en, 1'b0);
    expect_now("after release pre_n", pre_n, 1'b0);
    expect_now("after release awake", awake, 1'b0);
    if (addr_q !== 4'd15)
      fail($sformatf("addr_q = %h before the falling edge, expected f", addr_q));

    // The read requested during the reset is carried out at the next edge
    @(posedge clk);
    #1.5;
    expect_now("read after reset awake", awake, 1'b1);
    expect_now("read after reset wl_en", wl_en, 1'b1);
    if (addr_q !== 4'd0)
      fail($sformatf("read after reset addr_q = %h, expected 0", addr_q));
    #3.0 ce = 1'b0;

    // Reset in standby, sleep dropped under it, footers on at the next edge
    request(1'b0, 1'b0, 1'b1, 4'd2, 16'h0000);
    request(1'b0, 1'b0, 1'b1, 4'd2, 16'h0000);
    @(negedge clk);
    expect_now("standby awake", awake, 1'b0);
    rst_n = 1'b0;
    #1.5;
    expect_now("reset in standby awake", awake, 1'b0);
    sleep = 1'b0;
    #1.0 rst_n = 1'b1;
    #1.0;
    expect_now("released before the edge awake", awake, 1'b0);
    @(posedge clk);
    #1.5;
    expect_now("first edge after reset awake", awake, 1'b1);
    idle_cycles(2);

    // Inputs moving through standby, clock running
    request(1'b1, 1'b1, 1'b0, 4'd10, 16'h3C5A);
    request(1'b0, 1'b0, 1'b1, 4'd10, 16'h3C5A);
    toggle_inputs(5 * PERIOD);
    expect_held("standby, clock running", 4'd10, 16'h3C5A);

    // Clock stopped
    @(negedge clk);
    clock_run = 1'b0;
    toggle_inputs(6 * PERIOD);
    expect_held("standby, clock stopped", 4'd10, 16'h3C5A);

    // Write at the wake edge, captured once sleep has fallen
    ce = 1'b1; we = 1'b1; sleep = 1'b0; addr = 4'd12; din = 16'h9A7E;
    #(PERIOD / 2 - 1.0);
    clock_run = 1'b1;
    @(posedge clk);
    #4.0;
    expect_now("wake after toggles write_en", write_en, 1'b1);
    expect_held("wake after toggles", 4'd12, 16'h9A7E);
    #3.0 ce = 1'b0;
    idle_cycles(1);

    // Reset under a stopped-clock standby keeps the footers off
    request(1'b0, 1'b0, 1'b1, 4'd12, 16'h9A7E);
    request(1'b0, 1'b0, 1'b1, 4'd12, 16'h9A7E);
    @(negedge clk);
    clock_run = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b0;
    #(2 * PERIOD);
    expect_now("stopped standby reset awake", awake, 1'b0);
    expect_now("stopped standby reset pre_n", pre_n, 1'b0);
    expect_now("stopped standby reset wl_en", wl_en, 1'b0);
    rst_n = 1'b1;
    toggle_inputs(2 * PERIOD);
    expect_now("stopped standby released awake", awake, 1'b0);
    expect_held("stopped standby released", 4'd12, 16'h9A7E);

    // Read at the first edge that samples sleep low
    ce = 1'b1; we = 1'b0; sleep = 1'b0; addr = 4'd5;
    #(PERIOD / 2 - 1.0);
    expect_now("before the wake edge awake", awake, 1'b0);
    clock_run = 1'b1;
    @(posedge clk);
    #4.0;
    expect_now("wake after reset awake", awake, 1'b1);
    expect_now("wake after reset sense", sense, 1'b1);
    if (addr_q !== 4'd5)
      fail($sformatf("wake after reset addr_q = %h, expected 5", addr_q));
    #3.0 ce = 1'b0;
    idle_cycles(1);

    // Reset in idle with the clock stopped, footers off until the next edge
    @(negedge clk);
    clock_run = 1'b0;
    expect_now("stopped idle awake", awake, 1'b1);
    #(PERIOD);
    rst_n = 1'b0;
    #2.0;
    expect_now("stopped idle reset awake", awake, 1'b0);
    #(PERIOD - 2.0);
    rst_n = 1'b1;
    #(4 * PERIOD);
    expect_now("stopped idle released awake", awake, 1'b0);
    expect_now("stopped idle released pre_n", pre_n, 1'b0);

    // Write at the first edge after the reset
    ce = 1'b1; we = 1'b1; addr = 4'd3; din = 16'h6B1D;
    #(PERIOD / 2 - 1.0);
    clock_run = 1'b1;
    @(posedge clk);
    #4.0;
    expect_now("first edge after idle reset awake", awake, 1'b1);
    expect_now("first edge after idle reset write_en", write_en, 1'b1);
    expect_held("first edge after idle reset", 4'd3, 16'h6B1D);
    #3.0 ce = 1'b0;
    idle_cycles(2);

    // Random traffic
    repeat (RANDOM_CYCLES) begin
      roll        = $random(seed);
      random_addr = $random(seed);
      random_din  = $random(seed);
      request(roll < 11, roll[0], roll >= 14, random_addr, random_din);
    end
    idle_cycles(2);

    @(posedge clk);
    checking = 1'b0;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
