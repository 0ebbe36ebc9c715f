`timescale 1ns / 1ps

module imasar_model_logic_tb;

  localparam real PERIOD = 250.0;
  localparam int STEPS = 16;
  localparam logic [9:0] FIRST_TRIAL = 10'd512;
  localparam real SETTLE = 10.0;
  localparam int CLOCK_LIMIT = 2000;

  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       start;
  logic       range;
  real        vin;
  real        vrefh = 1.5;
  real        vrefl = 0.0;
  real        vdd = 1.8;
  logic       done;
  logic [9:0] data;

  int         failures;
  int         msb_boundaries [9] = '{1, 6, 14, 15, 16, 17, 19, 24, 31};
  logic [9:0] held;

  imasar_model dut (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .start(start),
    .range(range),
    .vin(vin),
    .vrefh(vrefh),
    .vrefl(vrefl),
    .vdd(vdd),
    .data(data),
    .done(done)
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s (sample %b, track %b, code %0d, data %0d, done %b)",
               $time, what, dut.sar.sample, dut.sar.track, dut.sar.code, data, done);
    end
  endtask

  // the input switch closes only while vx is held at vcom
  always @(negedge clk)
    check(!(dut.sar.track === 1'b1 && dut.sar.sample !== 1'b1), "track high while sample low");

  // the sar registers move on clk_sar, one clk_sar_delay after clk
  task automatic next_edge();
    @(posedge dut.clk_sar);
    #(SETTLE);
  endtask

  function automatic real lsb();
    return ((range === 1'b1) ? vdd : vrefh) / 1024.0;
  endfunction

  task automatic check_idle(input string where);
    check(dut.sar.sample === 1'b1, {where, ": sample high"});
    check(dut.sar.track === 1'b0, {where, ": track low"});
    check(dut.sar.code === FIRST_TRIAL, {where, ": code at first trial"});
    check(done === 1'b0, {where, ": done low"});
    check(data === held, {where, ": data held"});
  endtask

  // code after the edge that enters a bit step
  function automatic logic [9:0] trial_code(input int step, input int result);
    int bit_index;
    logic [9:0] value;
    bit_index = 15 - step;
    value = 10'(result) >> bit_index << bit_index;
    if (bit_index > 0)
      value[bit_index - 1] = 1'b1;
    return value;
  endfunction

  // hold reset over some edges, then release it between edges
  task automatic pulse_reset(input int edges, input string where);
    rst_n = 1'b0;
    held = 10'd0;
    #(SETTLE) check_idle(where);
    repeat (edges) begin
      next_edge();
      check_idle({where, ", held"});
    end
    @(negedge clk) rst_n = 1'b1;
  endtask

  // the clock gate stops clk_sar while pd is high, so these count the bench's clock
  task automatic next_clock();
    @(posedge clk);
    #(SETTLE);
  endtask

  // the synchroniser holds the idle state over two clk_sar edges after pd falls
  task automatic wake_up(input string where);
    for (int k = 1; k <= 2; k++) begin
      next_edge();
      check_idle($sformatf("%s, edge %0d after pd fell", where, k));
    end
  endtask

  // sixteen edges from reset release, start rising or the last done;
  // done must rise on the sixteenth and no earlier
  task automatic expect_conversion(input real input_lsb, input string name);
    int step;
    int result;
    result = $floor(input_lsb);
    vin = input_lsb * lsb();
    for (int k = 1; k <= STEPS; k++) begin
      next_edge();
      step = k % STEPS;
      check(dut.sar.sample === (step <= 4), $sformatf("%s edge %0d: sample", name, k));
      check(dut.sar.track === (step <= 4), $sformatf("%s edge %0d: track", name, k));
      if (step <= 5)
        check(dut.sar.code === FIRST_TRIAL, $sformatf("%s edge %0d: first trial", name, k));
      else
        check(dut.sar.code === trial_code(step, result),
              $sformatf("%s edge %0d: trial %0d expected", name, k, trial_code(step, result)));
      if (k < STEPS) begin
        check(done === 1'b0, $sformatf("%s edge %0d: done early", name, k));
        check(data === held, $sformatf("%s edge %0d: data held", name, k));
      end else begin
        check(done === 1'b1, $sformatf("%s: done on edge 16", name));
        check(data === 10'(result), $sformatf("%s: data %0d expected", name, result));
      end
    end
    held = 10'(result);
  endtask

  initial begin
    real boundary;

    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b1;
    pd = 1'b0;
    start = 1'b1;
    range = 1'b0;
    vin = 0.0;
    failures = 0;
    held = 10'd0;

    // reset with start high
    #10 pulse_reset(3, "reset asserted");

    // bit 0 hand-over, first done after reset release
    expect_conversion(448.5, "448.5 after reset");
    expect_conversion(449.5, "449.5");

    // back to back, done every 16 edges
    expect_conversion(0.25, "0.25");
    expect_conversion(1023.75, "1023.75");
    expect_conversion(767.2, "767.2");
    expect_conversion(512.25, "512.25");
    expect_conversion(511.9, "511.9");
    expect_conversion(51.5, "51.5");
    expect_conversion(608.5, "608.5");

    // either side of msb boundaries
    foreach (msb_boundaries[i]) begin
      boundary = 32.0 * msb_boundaries[i];
      expect_conversion(boundary - 0.25, $sformatf("%.2f", boundary - 0.25));
      expect_conversion(boundary + 0.25, $sformatf("%.2f", boundary + 0.25));
    end
    expect_conversion(0.25, "0.25 again");
    expect_conversion(1023.75, "1023.75 again");

    // start low at clock 10 and high at clock 30, counted from the last done
    vin = 300.5 * lsb();
    for (int k = 1; k <= 10; k++) begin
      next_edge();
      check(dut.sar.track === (k <= 4), $sformatf("before start fell, clock %0d: track", k));
    end
    start = 1'b0;
    for (int k = 11; k <= 29; k++) begin
      next_edge();
      check_idle($sformatf("start low, clock %0d", k));
    end
    start = 1'b1;
    expect_conversion(300.5, "after start rose");

    // start low for the last clock of a finished conversion
    vin = 700.5 * lsb();
    for (int k = 1; k <= 15; k++)
      next_edge();
    check(dut.sar.code === 10'd700, "finished code before start fell");
    start = 1'b0;
    next_edge();
    check_idle("start low at edge 0");
    start = 1'b1;
    expect_conversion(700.5, "after short start pulse");

    // start low for two clocks while sampling
    vin = 222.5 * lsb();
    for (int k = 1; k <= 2; k++)
      next_edge();
    check(dut.sar.track === 1'b1, "track high before start fell");
    start = 1'b0;
    for (int k = 3; k <= 4; k++) begin
      next_edge();
      check_idle($sformatf("start low while sampling, clock %0d", k));
    end
    start = 1'b1;
    expect_conversion(222.5, "after start low while sampling");

    // reset in mid-conversion
    vin = 123.5 * lsb();
    for (int k = 1; k <= 8; k++)
      next_edge();
    #20 pulse_reset(2, "reset in mid-conversion");
    expect_conversion(123.5, "123.5 after second reset");
    next_edge();
    check(done === 1'b0, "done lasts one clock");

    // reset while sampling
    check(dut.sar.track === 1'b1, "track high before reset");
    #20 pulse_reset(1, "reset while sampling");
    expect_conversion(900.5, "900.5 after reset while sampling");

    // power-down at clock 10 of a conversion
    vin = 345.5 * lsb();
    for (int k = 1; k <= 10; k++)
      next_edge();
    check(dut.sar.code === trial_code(10, 345), "trial before power-down");
    pd = 1'b1;
    #(SETTLE) check_idle("pd raised at clock 10");
    for (int k = 11; k <= 20; k++) begin
      next_clock();
      check_idle($sformatf("powered down, clock %0d", k));
    end
    pd = 1'b0;
    wake_up("power-down at clock 10");
    expect_conversion(345.5, "345.5 after power-down");
    expect_conversion(346.5, "346.5");

    // start falling while powered down, rising after pd fell
    vin = 77.5 * lsb();
    for (int k = 1; k <= 2; k++)
      next_edge();
    pd = 1'b1;
    next_clock();
    check_idle("pd raised while sampling");
    start = 1'b0;
    for (int k = 1; k <= 3; k++) begin
      next_clock();
      check_idle($sformatf("start low while powered down, clock %0d", k));
    end
    pd = 1'b0;
    for (int k = 1; k <= 3; k++) begin
      next_edge();
      check_idle($sformatf("start low after pd fell, clock %0d", k));
    end
    start = 1'b1;
    expect_conversion(77.5, "77.5 after start rose");

    // range change after clock 8, registered at clock 9 and abandoning the conversion at clock 10
    vin = 600.5 * 1.8 / 1024.0;
    for (int k = 1; k <= 8; k++)
      next_edge();
    range = 1'b1;
    next_edge();
    check(dut.sar.sample === 1'b0, "conversion goes on at clock 9");
    next_edge();
    check_idle("range change abandons at clock 10");
    expect_conversion(600.5, "600.5 after range rose");

    // back to back in range 1, codes of vdd / 1024
    expect_conversion(0.25, "0.25 in range 1");
    expect_conversion(1023.75, "1023.75 in range 1");
    expect_conversion(511.75, "511.75 in range 1");
    expect_conversion(512.25, "512.25 in range 1");
    expect_conversion(160.5, "160.5 in range 1");
    vdd = 1.7;
    expect_conversion(863.5, "863.5 in range 1 at 1.7 V");
    vdd = 1.9;
    expect_conversion(863.5, "863.5 in range 1 at 1.9 V");
    vdd = 1.8;

    // range change before bit 0 is taken, so the conversion ends without done
    vin = 250.5 * 1.8 / 1024.0;
    for (int k = 1; k <= 14; k++)
      next_edge();
    range = 1'b0;
    next_edge();
    next_edge();
    check_idle("range change before bit 0, edge 0");
    expect_conversion(250.5, "250.5 after range fell");

    // range change after bit 0 is taken, so done comes and the next conversion is abandoned
    vin = 260.5 * 1.5 / 1024.0;
    for (int k = 1; k <= 15; k++)
      next_edge();
    range = 1'b1;
    next_edge();
    check(done === 1'b1 && data === 10'd260, "done after range rose past bit 0");
    held = 10'd260;
    next_edge();
    check_idle("range change abandons the next conversion at its edge 1");
    range = 1'b0;
    next_edge();
    next_edge();
    check_idle("range fell again, abandoned at edge 2");
    expect_conversion(270.5, "270.5 after range fell again");

    // back to back in range 0
    expect_conversion(0.25, "0.25 in range 0");
    expect_conversion(1023.75, "1023.75 in range 0");
    expect_conversion(511.75, "511.75 in range 0");

    // range changed while powered down, then the first conversion in the new range
    vin = 128.5 * 1.8 / 1024.0;
    for (int k = 1; k <= 5; k++)
      next_edge();
    pd = 1'b1;
    next_clock();
    range = 1'b1;
    next_clock();
    pd = 1'b0;
    wake_up("range changed while powered down");
    expect_conversion(128.5, "128.5 in range 1 after power-down");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    repeat (CLOCK_LIMIT) @(posedge clk);
    $display("FAIL: watchdog after %0d clocks", CLOCK_LIMIT);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
