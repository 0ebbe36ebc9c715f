// d_cosim passes no event for an input that keeps its starting level, so rst_n held low from
// the start never resets the flip-flops. a 1 ps power-on pulse gives the reset its edge, as the
// operating point does for the transistor flip-flops.
module imasar_sar_cosim (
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

  logic power_on = 1'b1;

  initial #0.001 power_on = 1'b0;

  imasar_sar sar (
    .clk,
    .rst_n(rst_n | power_on),
    .start,
    .comp,
    .sample,
    .track,
    .code,
    .data,
    .done
  );

endmodule
