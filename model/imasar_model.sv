`timescale 1ns / 1ps

module imasar_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic       range,
  input  real        vin,
  input  real        vrefh,
  input  real        vrefl,
  input  real        vdd,
  output logic [9:0] data,
  output logic       done
);

  localparam int TAPS = 33;
  localparam int BITS = 10;
  localparam int DELAY_POINTS = 5;

  // parameters from the block runs
  string params_path;
  real   vrefh_param;
  real   vrefl_param;
  real   tap_msb [TAPS];
  real   tap_lsb [TAPS];
  real   weight_msb;
  real   weight_lsb;
  real   offset;
  real   settle_msb [BITS];
  real   settle_lsb [BITS];
  real   delay_vin [DELAY_POINTS];
  real   delay_s [DELAY_POINTS];
  real   noise_comparator;
  real   noise_sampling;
  real   clk_sar_delay;
  real   seed_value;
  int    noise_state;

  logic       clk_enable;
  logic       clk_gated;
  logic       clk_sar;
  logic       comp = 1'b0;
  logic       sample;
  logic       track;
  logic [9:0] code;
  logic [4:0] code_msb;
  logic [4:0] code_lsb;

  real vin_last;
  real vin_before;
  real time_last = -1.0;
  real time_before;
  int  vin_changes;
  real slope;

  real v_sampled;
  real sampling_noise;
  real msb_previous;
  real msb_now;
  real lsb_previous;
  real lsb_now;
  real diff;
  int  decision;
  int  bit_index;

  imasar_sar sar (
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

  assign code_msb = code[9:5];
  assign code_lsb = code[4:0];

  // parameter file
  int file;

  task automatic read_value(input string name, input int index, output real value);
    string found_name;
    int found_index;
    int count;
    count = $fscanf(file, " %s %d %f", found_name, found_index, value);
    if (count < 1)
      $fatal(1, "%s: ends before %s %0d", params_path, name, index);
    if (found_name != name)
      $fatal(1, "%s: found %s where %s %0d was expected", params_path, found_name, name, index);
    if (count < 2 || found_index != index)
      $fatal(1, "%s: wrong index for %s, %0d expected", params_path, name, index);
    if (count < 3)
      $fatal(1, "%s: no value for %s %0d", params_path, name, index);
  endtask

  initial begin
    string rest;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=PATH given");
    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", params_path);

    read_value("vrefh", 0, vrefh_param);
    read_value("vrefl", 0, vrefl_param);
    for (int i = 0; i < TAPS; i++) read_value("tap_msb", i, tap_msb[i]);
    for (int i = 0; i < TAPS; i++) read_value("tap_lsb", i, tap_lsb[i]);
    read_value("weight_msb", 0, weight_msb);
    read_value("weight_lsb", 0, weight_lsb);
    read_value("offset", 0, offset);
    for (int i = 0; i < BITS; i++) read_value("settle_msb", i, settle_msb[i]);
    for (int i = 0; i < BITS; i++) read_value("settle_lsb", i, settle_lsb[i]);
    for (int i = 0; i < DELAY_POINTS; i++) read_value("delay_vin", i, delay_vin[i]);
    for (int i = 0; i < DELAY_POINTS; i++) read_value("delay_s", i, delay_s[i]);
    read_value("noise_comparator", 0, noise_comparator);
    read_value("noise_sampling", 0, noise_sampling);
    read_value("clk_sar_delay", 0, clk_sar_delay);
    read_value("seed", 0, seed_value);
    if ($fscanf(file, " %s", rest) == 1)
      $fatal(1, "%s: unexpected %s after the last value", params_path, rest);
    $fclose(file);

    if (!(vrefh_param > vrefl_param))
      $fatal(1, "%s: vrefh must lie above vrefl", params_path);
    for (int i = 1; i < DELAY_POINTS; i++)
      if (!(delay_vin[i] > delay_vin[i - 1]))
        $fatal(1, "%s: delay_vin must rise", params_path);
    if (noise_comparator < 0.0 || noise_sampling < 0.0 || clk_sar_delay < 0.0)
      $fatal(1, "%s: a noise or delay is negative", params_path);
    if (seed_value < 1.0 || seed_value != real'(int'(seed_value)))
      $fatal(1, "%s: seed must be a positive integer", params_path);
    noise_state = int'(seed_value);
  end

  // clock gate at the clock generator's input, a latch open while clk is low
  always_latch
    if (!clk)
      clk_enable = !pd;

  assign clk_gated = clk & clk_enable;

  // sar clock
  always @(clk_gated)
    clk_sar <= #(clk_sar_delay * 1.0e9) clk_gated;

  // ratiometric taps, with the strings' top on vdd in range 1
  function automatic real tap_voltage(input real tap);
    real top;
    top = (range === 1'b1) ? vdd : vrefh;
    return vrefl + (tap - vrefl_param) * (top - vrefl) / (vrefh_param - vrefl_param);
  endfunction

  // sampling delay against vin, held at the table's ends
  function automatic real sampling_delay(input real v);
    if (v <= delay_vin[0])
      return delay_s[0];
    for (int i = 1; i < DELAY_POINTS; i++)
      if (v <= delay_vin[i])
        return delay_s[i - 1] + (delay_s[i] - delay_s[i - 1])
               * (v - delay_vin[i - 1]) / (delay_vin[i] - delay_vin[i - 1]);
    return delay_s[DELAY_POINTS - 1];
  endfunction

  // $dist_normal returns an integer, so the deviate is drawn in millionths of a sigma
  function automatic real normal();
    return $dist_normal(noise_state, 0, 1_000_000) / 1.0e6;
  endfunction

  // last two changes of the input
  always @(vin) begin
    if (time_last != $realtime) begin
      vin_before = vin_last;
      time_before = time_last;
      vin_changes++;
    end
    vin_last = vin;
    time_last = $realtime;
  end

  // sampling instant
  always @(negedge sample) begin
    slope = (vin_changes < 2) ? 0.0 : (vin_last - vin_before) / ((time_last - time_before) * 1.0e-9);
    v_sampled = vin - slope * sampling_delay(vin);
    sampling_noise = noise_sampling * normal();
    msb_previous = v_sampled;
    msb_now = tap_voltage(tap_msb[code_msb]);
    lsb_previous = vrefl;
    lsb_now = tap_voltage(tap_lsb[code_lsb]);
    decision = 0;
  end

  // plate steps
  always @(code_msb)
    if (sample === 1'b0) begin
      msb_previous = msb_now;
      msb_now = tap_voltage(tap_msb[code_msb]);
    end

  always @(code_lsb)
    if (sample === 1'b0) begin
      lsb_previous = lsb_now;
      lsb_now = tap_voltage(tap_lsb[code_lsb]);
    end

  // latch decisions, held between strobes like the set-reset latch
  always @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      comp <= 1'b0;
    end else if (sample === 1'b0 && decision < BITS) begin
      decision++;
      bit_index = BITS - decision;
      diff = weight_msb * (msb_now + settle_msb[bit_index] * (msb_previous - msb_now) - v_sampled)
           + weight_lsb * (lsb_now + settle_lsb[bit_index] * (lsb_previous - lsb_now) - vrefl)
           + offset + sampling_noise + noise_comparator * normal();
      comp <= diff < 0.0;
    end
  end

endmodule
