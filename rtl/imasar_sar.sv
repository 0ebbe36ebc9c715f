module imasar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step   <= 4'd0;
      sample <= 1'b1;
      track  <= 1'b0;
      code   <= FIRST_TRIAL;
      data   <= 10'd0;
      done   <= 1'b0;
      full   <= 1'b0;
    end else if (!start) begin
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
        if (full)
          data <= code;
      end else begin
        code <= code_next;
        done <= 1'b0;
        if (step_next == LAST_STEP)
          full <= 1'b1;
      end
    end
  end

endmodule
