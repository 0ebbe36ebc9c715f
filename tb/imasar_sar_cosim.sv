// d_cosim passes no event for an input that keeps its starting level, so rst_n held low from
// the start never resets the flip-flops. a 1 ps power-on pulse gives the reset its edge, as the
// operating point does for the transistor flip-flops.
// pd is held low for the same 1 ps and then follows its input, so that pd held high from the
// start rises at 1 ps and sets the synchroniser whatever the order of events at time zero. pd
// must not be OR'ed with the power-on pulse, because a pd held low would then fall at 1 ps with
// rst_n high and keep the first conversion idle for the synchroniser's two edges.
module imasar_sar_cosim (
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

  logic power_on = 1'b1;

  initial #0.001 power_on = 1'b0;

  imasar_sar sar (
    .clk,
    .rst_n(rst_n | power_on),
    .pd(pd & !power_on),
    .start,
    .range,
    .comp,
    .sample,
    .track,
    .code,
    .data,
    .done
  );

endmodule
