`timescale 1ns / 1ps

module imasar_sar_tb;

  localparam real PERIOD = 250.0;
  localparam int STEPS = 16;
  localparam logic [9:0] FIRST_TRIAL = 10'd512;
  localparam real SETTLE = 10.0;

  logic       clk;
  logic       clk_enable;
  logic       clk_sar;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic       range;
  logic       comp;
  logic       sample;
  logic       track;
  logic       done;
  logic [9:0] code;
  logic [9:0] data;

  real vin_lsb;
  int  failures;
  int  unknown_outputs;
  bit  reset_seen;

  imasar_sar dut (
    .clk(clk_sar),
    .rst_n(rst_n),
    .pd(pd),
    .start(start),
    .range(range),
    .comp(comp),
    .sample(sample),
    .track(track),
    .code(code),
    .data(data),
    .done(done)
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // the converter's clock gate, a latch open while clk is low, as sky130_fd_sc_hd__dlclkp_1
  always_latch
    if (!clk)
      clk_enable = !pd;

  assign clk_sar = clk & clk_enable;

  // comparator stand-in: decides at the falling edge on the code then present,
  // half a period before the SAR reads it, like the latch ahead of clk_sar
  always @(negedge clk)
    comp <= ((^code) === 1'bx) ? 1'b0 : (vin_lsb >= real'(code));

  // unknown outputs
  // Icarus 13 returns 1 for $isunknown of a concatenation inside an always
  // block, so the reduction xor is compared with x instead.
  always @(negedge rst_n) reset_seen <= 1'b1;

  always @(negedge clk)
    if (reset_seen && ((^{sample, track, code, data, done}) === 1'bx)) begin
      unknown_outputs <= unknown_outputs + 1;
      $display("unknown output at %t: sample=%b track=%b code=%b data=%b done=%b",
               $time, sample, track, code, data, done);
    end

  // the input switch closes only while vx is held at vcom
  always @(negedge clk)
    if (reset_seen)
      check(!(track === 1'b1 && sample !== 1'b1), "track high while sample low");

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s (sample=%b track=%b code=%0d data=%0d done=%b)",
               $time, what, sample, track, code, data, done);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #(SETTLE);
  endtask

  task automatic check_idle(input logic [9:0] held, input string where);
    check(sample === 1'b1, {where, ": sample high"});
    check(track === 1'b0, {where, ": track low"});
    check(code === FIRST_TRIAL, {where, ": code at first trial"});
    check(done === 1'b0, {where, ": done low"});
    check(data === held, {where, ": data held"});
  endtask

  // expected code after the SAR edge that enters a bit step
  function automatic logic [9:0] trial_code(input int step, input int result);
    int bit_index;
    logic [9:0] value;
    bit_index = 15 - step;
    value = 10'(result) >> bit_index << bit_index;
    if (bit_index > 0)
      value[bit_index - 1] = 1'b1;
    return value;
  endfunction

  // sixteen edges from a reference point (reset release, start rising or
  // the previous done); done must rise on the sixteenth and no earlier
  // hold reset over some edges, then release it between edges
  task automatic pulse_reset(input int edges, input string where);
    rst_n = 1'b0;
    #(SETTLE) check_idle(10'd0, where);
    repeat (edges) begin
      next_edge();
      check_idle(10'd0, {where, ", held"});
    end
    @(negedge clk) rst_n = 1'b1;
  endtask

  // the synchroniser holds the idle state over two edges after pd falls
  task automatic wake_up(input logic [9:0] held, input string where);
    for (int k = 1; k <= 2; k++) begin
      next_edge();
      check_idle(held, $sformatf("%s, edge %0d after pd fell", where, k));
    end
  endtask

  task automatic expect_conversion(input real input_lsb, input int result,
                                   input logic [9:0] held, input string name);
    int step;
    vin_lsb = input_lsb;
    for (int k = 1; k <= STEPS; k++) begin
      next_edge();
      step = k % STEPS;
      check(sample === (step <= 4), $sformatf("%s edge %0d: sample", name, k));
      check(track === (step <= 4), $sformatf("%s edge %0d: track", name, k));
      if (step <= 5)
        check(code === FIRST_TRIAL, $sformatf("%s edge %0d: first trial", name, k));
      else
        check(code === trial_code(step, result),
              $sformatf("%s edge %0d: trial %0d expected", name, k, trial_code(step, result)));
      if (k < STEPS) begin
        check(done === 1'b0, $sformatf("%s edge %0d: done early", name, k));
        check(data === held, $sformatf("%s edge %0d: data held", name, k));
      end else begin
        check(done === 1'b1, $sformatf("%s: done on edge 16", name));
        check(data === 10'(result), $sformatf("%s: data %0d expected", name, result));
      end
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b1;
    pd = 1'b0;
    start = 1'b1;
    range = 1'b0;
    comp = 1'b0;
    vin_lsb = 0.0;
    failures = 0;
    unknown_outputs = 0;
    reset_seen = 1'b0;

    // reset with start high
    #10 pulse_reset(3, "reset asserted");

    // bit 0 hand-over, first done after reset release
    expect_conversion(448.5, 448, 10'd0, "448.5 after reset");
    expect_conversion(449.5, 449, 10'd448, "449.5");

    // back to back, done every 16 edges
    expect_conversion(0.25, 0, 10'd449, "0.25");
    expect_conversion(1023.75, 1023, 10'd0, "1023.75");
    expect_conversion(767.2, 767, 10'd1023, "767.2");
    expect_conversion(512.0, 512, 10'd767, "512.0");
    expect_conversion(511.9, 511, 10'd512, "511.9");
    expect_conversion(51.5, 51, 10'd511, "51.5");
    expect_conversion(608.5, 608, 10'd51, "608.5");

    // start low at clock 10 and high at clock 30, counted from the last done
    vin_lsb = 300.5;
    for (int k = 1; k <= 10; k++) begin
      next_edge();
      check(track === (k <= 4), $sformatf("before start fell, clock %0d: track", k));
    end
    start = 1'b0;
    for (int k = 11; k <= 29; k++) begin
      next_edge();
      check_idle(10'd608, $sformatf("start low, clock %0d", k));
    end
    start = 1'b1;
    expect_conversion(300.5, 300, 10'd608, "after start rose");

    // start low for the last clock of a finished conversion
    vin_lsb = 700.5;
    for (int k = 1; k <= 15; k++)
      next_edge();
    check(code === 10'd700, "finished code before start fell");
    start = 1'b0;
    next_edge();
    check_idle(10'd300, "start low at edge 0");
    start = 1'b1;
    expect_conversion(700.5, 700, 10'd300, "after short start pulse");

    // start low for two clocks while sampling
    vin_lsb = 222.5;
    for (int k = 1; k <= 2; k++)
      next_edge();
    check(track === 1'b1, "track high before start fell");
    start = 1'b0;
    for (int k = 3; k <= 4; k++) begin
      next_edge();
      check_idle(10'd700, $sformatf("start low while sampling, clock %0d", k));
    end
    start = 1'b1;
    expect_conversion(222.5, 222, 10'd700, "after start low while sampling");

    // reset in mid-conversion
    vin_lsb = 123.5;
    for (int k = 1; k <= 8; k++)
      next_edge();
    #20 pulse_reset(2, "reset in mid-conversion");
    expect_conversion(123.5, 123, 10'd0, "123.5 after second reset");
    next_edge();
    check(done === 1'b0, "done lasts one clock");

    // reset while sampling
    check(track === 1'b1, "track high before reset");
    #20 pulse_reset(1, "reset while sampling");
    expect_conversion(900.5, 900, 10'd0, "900.5 after reset while sampling");

    // power-down at clock 10 of a conversion
    vin_lsb = 345.5;
    for (int k = 1; k <= 10; k++)
      next_edge();
    check(code === trial_code(10, 345), "trial before power-down");
    pd = 1'b1;
    #(SETTLE) check_idle(10'd900, "pd raised at clock 10");
    for (int k = 11; k <= 20; k++) begin
      next_edge();
      check_idle(10'd900, $sformatf("powered down, clock %0d", k));
    end
    pd = 1'b0;
    wake_up(10'd900, "power-down at clock 10");
    expect_conversion(345.5, 345, 10'd900, "345.5 after power-down");
    expect_conversion(346.5, 346, 10'd345, "346.5");

    // start falling while powered down, rising after pd fell
    vin_lsb = 77.5;
    for (int k = 1; k <= 2; k++)
      next_edge();
    pd = 1'b1;
    next_edge();
    check_idle(10'd346, "pd raised while sampling");
    start = 1'b0;
    for (int k = 1; k <= 3; k++) begin
      next_edge();
      check_idle(10'd346, $sformatf("start low while powered down, clock %0d", k));
    end
    pd = 1'b0;
    for (int k = 1; k <= 3; k++) begin
      next_edge();
      check_idle(10'd346, $sformatf("start low after pd fell, clock %0d", k));
    end
    start = 1'b1;
    expect_conversion(77.5, 77, 10'd346, "77.5 after start rose");

    // start low and high again while powered down, pd falling while clk is low
    vin_lsb = 801.5;
    for (int k = 1; k <= 6; k++)
      next_edge();
    pd = 1'b1;
    next_edge();
    start = 1'b0;
    next_edge();
    start = 1'b1;
    next_edge();
    check_idle(10'd77, "start pulsed while powered down");
    @(negedge clk) pd = 1'b0;
    wake_up(10'd77, "pd fell while clk was low");
    expect_conversion(801.5, 801, 10'd77, "801.5 after pd fell while clk was low");

    // power-down for a few nanoseconds between two edges, which the clock gate never sees
    vin_lsb = 444.5;
    for (int k = 1; k <= 12; k++)
      next_edge();
    pd = 1'b1;
    #(SETTLE) check_idle(10'd801, "short power-down");
    pd = 1'b0;
    wake_up(10'd801, "short power-down");
    expect_conversion(444.5, 444, 10'd801, "444.5 after a short power-down");

    // range change after clock 8, registered at clock 9 and abandoning the conversion at clock 10
    vin_lsb = 600.5;
    for (int k = 1; k <= 8; k++)
      next_edge();
    range = 1'b1;
    next_edge();
    check(sample === 1'b0 && code === trial_code(9, 600), "conversion goes on at clock 9");
    next_edge();
    check_idle(10'd444, "range change abandons at clock 10");
    expect_conversion(600.5, 600, 10'd444, "600.5 after range rose");

    // back to back in range 1
    expect_conversion(3.5, 3, 10'd600, "3.5 in range 1");
    expect_conversion(1020.5, 1020, 10'd3, "1020.5 in range 1");
    expect_conversion(511.5, 511, 10'd1020, "511.5 in range 1");

    // range change before bit 0 is taken, so the conversion ends without done
    vin_lsb = 250.5;
    for (int k = 1; k <= 14; k++)
      next_edge();
    range = 1'b0;
    next_edge();
    check(code === 10'd250, "bit 0 taken after range fell");
    next_edge();
    check_idle(10'd511, "range change before bit 0, edge 0");
    expect_conversion(250.5, 250, 10'd511, "250.5 after range fell");

    // range change after bit 0 is taken, so done comes and the next conversion is abandoned
    vin_lsb = 260.5;
    for (int k = 1; k <= 15; k++)
      next_edge();
    range = 1'b1;
    next_edge();
    check(done === 1'b1 && data === 10'd260, "done after range rose past bit 0");
    next_edge();
    check_idle(10'd260, "range change abandons the next conversion at its edge 1");
    range = 1'b0;
    next_edge();
    next_edge();
    check_idle(10'd260, "range fell again, abandoned at edge 2");
    expect_conversion(270.5, 270, 10'd260, "270.5 after range fell again");

    // back to back in range 0
    expect_conversion(0.5, 0, 10'd270, "0.5 in range 0");
    expect_conversion(1023.5, 1023, 10'd0, "1023.5 in range 0");

    // range changed while powered down, then the first conversion in the new range
    vin_lsb = 128.5;
    for (int k = 1; k <= 5; k++)
      next_edge();
    pd = 1'b1;
    next_edge();
    range = 1'b1;
    next_edge();
    pd = 1'b0;
    wake_up(10'd1023, "range changed while powered down");
    expect_conversion(128.5, 128, 10'd1023, "128.5 in range 1 after power-down");

    // reset while powered down, pd falling before reset is released and no edge between them
    vin_lsb = 900.5;
    for (int k = 1; k <= 3; k++)
      next_edge();
    pd = 1'b1;
    next_edge();
    rst_n = 1'b0;
    #(SETTLE) check_idle(10'd0, "reset while powered down");
    pd = 1'b0;
    #(SETTLE) check_idle(10'd0, "pd fell during reset");
    @(negedge clk) rst_n = 1'b1;
    expect_conversion(900.5, 900, 10'd0, "900.5 after reset released without pd");

    // pd raised during reset and held after its release
    vin_lsb = 33.5;
    for (int k = 1; k <= 7; k++)
      next_edge();
    rst_n = 1'b0;
    #(SETTLE) pd = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    for (int k = 1; k <= 3; k++) begin
      next_edge();
      check_idle(10'd0, $sformatf("powered down after reset, clock %0d", k));
    end
    pd = 1'b0;
    wake_up(10'd0, "power-down held over reset");
    expect_conversion(33.5, 33, 10'd0, "33.5 after power-down held over reset");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 1000);
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
