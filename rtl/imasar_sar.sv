module imasar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic       range,
  input  logic       comp,
  output logic       sample,
  output logic       track,
  output logic [9:0] code,
  output logic [9:0] data,
  output logic       done
);

  localparam logic [9:0] FIRST_TRIAL = 10'd512;
  localparam logic [3:0] LAST_SAMPLING_STEP = 4'd4;
  localparam logic [3:0] LAST_STEP = 4'd15;

  logic [3:0] step;
  logic [3:0] step_next;
  logic       full;
  logic [9:0] code_next;
  logic [1:0] wake;
  logic       wake_clear_n;
  logic       run_n;
  logic       range_now;
  logic       range_last;
  logic       range_seen;
  logic       range_changed;
  logic       abandon;

  assign step_next = step + 4'd1;

  // bit i is decided at step 15 - i, and its trial is set one step earlier
  always_comb begin
    code_next = code;
    for (int i = 0; i < 10; i++) begin
      if (step_next == 4'(15 - i))
        code_next[i] = comp;
      if (i < 9 && step_next == 4'(14 - i))
        code_next[i] = 1'b1;
    end
  end

  // power-down synchroniser
  // pd is folded into the clear, so that pd falling while rst_n is low clears it at once and set
  // and clear are never asserted together
  assign wake_clear_n = rst_n | pd;

  always_ff @(posedge clk or posedge pd or negedge wake_clear_n) begin
    if (pd)
      wake <= 2'b11;
    else if (!wake_clear_n)
      wake <= 2'b00;
    else
      wake <= {wake[0], 1'b0};
  end

  assign run_n = rst_n & !wake[1];

  // range register
  // range is asynchronous, so only its registered copies reach the state flip-flops, and a
  // change is acted on one edge after it is registered. range_last has no earlier range on the
  // first edge after reset or power-down and then takes range directly, so the first
  // conversion keeps its timing.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      range_now  <= 1'b0;
      range_last <= 1'b0;
      range_seen <= 1'b0;
    end else begin
      range_now  <= range;
      range_last <= range_seen ? range_now : range;
      range_seen <= 1'b1;
    end
  end

  assign range_changed = range_seen && range_now != range_last;
  assign abandon = !start || range_changed;

  // conversion state
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      step   <= 4'd0;
      sample <= 1'b1;
      track  <= 1'b0;
      code   <= FIRST_TRIAL;
      done   <= 1'b0;
      full   <= 1'b0;
    end else if (abandon) begin
      step   <= 4'd0;
      sample <= 1'b1;
      track  <= 1'b0;
      code   <= FIRST_TRIAL;
      done   <= 1'b0;
      full   <= 1'b0;
    end else begin
      step   <= step_next;
      sample <= step_next <= LAST_SAMPLING_STEP;
      track  <= step_next <= LAST_SAMPLING_STEP;

      if (step_next == 4'd0) begin
        code <= FIRST_TRIAL;
        full <= 1'b0;
        done <= full;
      end else begin
        code <= code_next;
        done <= 1'b0;
        if (step_next == LAST_STEP)
          full <= 1'b1;
      end
    end
  end

  // result, kept through power-down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      data <= 10'd0;
    else if (!abandon && step_next == 4'd0 && full)
      data <= code;
  end

endmodule
