`timescale 1ns / 1ps

module imasar_model_tb;

  localparam real PERIOD = 250.0;
  localparam int STEPS = 16;
  localparam real CONVERSION = PERIOD * STEPS;
  localparam int RESET_CLOCKS = 4;
  localparam int WATCHDOG_CLOCKS = 3 * STEPS;
  localparam real PI = 3.14159265358979323846;

  // edge 0 of the first recorded conversion is the last clock edge under reset,
  // and its sampling instant falls five clocks later
  localparam real ORIGIN = (RESET_CLOCKS - 0.5) * PERIOD;
  localparam real FIRST_SAMPLE = ORIGIN + 5.0 * PERIOD;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       start = 1'b1;
  logic       range = 1'b0;
  real        vin;
  real        vrefh;
  real        vrefl;
  real        vdd;
  logic [9:0] data;
  logic       done;

  typedef enum {DC, RAMP, SINE} mode_type;

  string    mode_name;
  mode_type mode;
  string    out_path;
  int       conversions;
  real      vin_step_ns;
  real      dc_vin;
  real      ramp_start;
  real      ramp_stop;
  real      ramp_rate;
  real      sine_offset;
  real      sine_amplitude;
  real      sine_frequency;
  real      sine_rate;
  real      range_value;

  int codes [];
  int recorded = 0;
  int idle_clocks = 0;
  int out_file;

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

  always #(PERIOD / 2.0) clk = ~clk;

  initial #(RESET_CLOCKS * PERIOD) rst_n = 1'b1;

  task automatic fail(input string message);
    $display("FAIL: %s", message);
    $fatal(1, "record abandoned");
  endtask

  function automatic real input_at(input real t);
    case (mode)
      DC:      return dc_vin;
      RAMP:    return ramp_start + ramp_rate * (t - FIRST_SAMPLE);
      default: return sine_offset + sine_amplitude * $sin(sine_rate * (t - ORIGIN));
    endcase
  endfunction

  // settings
  initial begin
    real steps_per_period;
    real phase;

    if (!$value$plusargs("out=%s", out_path))
      fail("no +out=PATH given");
    if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
      fail("no +conversions=N of at least 1 given");
    if (!$value$plusargs("mode=%s", mode_name))
      fail("no +mode= given");
    vrefh = 1.5;
    vrefl = 0.0;
    vdd = 1.8;
    range_value = 0.0;
    vin_step_ns = 10.0;
    void'($value$plusargs("vrefh=%f", vrefh));
    void'($value$plusargs("vrefl=%f", vrefl));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("range=%f", range_value));
    void'($value$plusargs("vin_step_ns=%f", vin_step_ns));
    if (range_value != 0.0 && range_value != 1.0)
      fail($sformatf("+range=%g is neither 0 nor 1", range_value));
    range = range_value == 1.0;

    if (mode_name == "dc") begin
      mode = DC;
      if (!$value$plusargs("vin=%f", dc_vin))
        fail("dc needs +vin=V");
    end else if (mode_name == "ramp") begin
      mode = RAMP;
      if (!$value$plusargs("start=%f", ramp_start) || !$value$plusargs("stop=%f", ramp_stop))
        fail("ramp needs +start=V and +stop=V");
    end else if (mode_name == "sine") begin
      mode = SINE;
      if (!$value$plusargs("offset=%f", sine_offset) || !$value$plusargs("amplitude=%f", sine_amplitude)
          || !$value$plusargs("frequency=%f", sine_frequency))
        fail("sine needs +offset=V, +amplitude=V and +frequency=HZ");
    end else begin
      fail({"unknown mode ", mode_name});
    end

    // a step that divides the clock period gives every sample an input of the same age
    steps_per_period = PERIOD / vin_step_ns;
    if (!(vin_step_ns > 0.0) || steps_per_period - $floor(steps_per_period + 0.5) > 1.0e-9
        || $floor(steps_per_period + 0.5) - steps_per_period > 1.0e-9)
      fail($sformatf("+vin_step_ns=%g does not divide the %g ns clock period", vin_step_ns, PERIOD));

    ramp_rate = (ramp_stop - ramp_start) / (conversions * CONVERSION);
    sine_rate = 2.0 * PI * sine_frequency * 1.0e-9;

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      fail({"cannot write ", out_path});
    codes = new[conversions];

    // input updates fall half a step off the clock edges
    vin = input_at(0.0);
    if (mode != DC) begin
      phase = ORIGIN + 0.5 * vin_step_ns;
      #(phase - vin_step_ns * $floor(phase / vin_step_ns));
      forever begin
        vin = input_at($realtime);
        #(vin_step_ns);
      end
    end
  end

  // record
  always @(negedge clk)
    if (done === 1'b1) begin
      if ((^data) === 1'bx)
        fail($sformatf("unknown data at conversion %0d", recorded));
      codes[recorded] = data;
      recorded++;
      idle_clocks = 0;
      if (recorded == conversions) begin
        foreach (codes[i])
          $fdisplay(out_file, "%0d", codes[i]);
        $fclose(out_file);
        $finish;
      end
    end

  always @(posedge clk) begin
    idle_clocks++;
    if (idle_clocks > WATCHDOG_CLOCKS)
      fail($sformatf("no done for %0d clocks after %0d of %0d conversions", WATCHDOG_CLOCKS, recorded, conversions));
  end

endmodule
