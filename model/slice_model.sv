`timescale 1ns / 1ps

// Icarus reads a time literal given as the default of a header parameter as zero, so the defaults are plain numbers
// in the 1 ns time unit.
module slice_model #(
    parameter realtime ResolveTime = 60.0,
    parameter realtime ResetTime = 10.0
) (
    input  logic        ck,
    input  logic        mp,
    input  logic        mn,
    input  real         difference_na,
    input  real         margin_plus_na,
    input  real         margin_minus_na,
    input  real         offset_na,
    input  real         noise_na,
    input  logic [63:0] seed,
    output logic        q,
    output logic        v
);

  int  draws = 0;
  real margin_na;
  real noise_sample_na;
  real decision_na;

  initial begin
    q = 1'b0;
    v = 1'b0;
  end

  // Q = (dI + s Im - Ioff + n > 0)
  always @(posedge ck) begin
    margin_na = (mp ? margin_plus_na : 0.0) - (mn ? margin_minus_na : 0.0);
    noise_sample_na = noise_na * model_draws::normal(seed, draws++);
    decision_na = difference_na + margin_na - offset_na + noise_sample_na;
    q <= #(ResolveTime) decision_na > 0.0;
    v <= #(ResolveTime) 1'b1;
  end

  always @(negedge ck)
    v <= #(ResetTime) 1'b0;

endmodule
