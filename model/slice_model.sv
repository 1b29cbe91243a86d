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

  localparam logic [63:0] Golden = 64'h9E3779B97F4A7C15;
  localparam real TwoPi = 6.283185307179586;

  int  draws = 0;
  real margin_na;
  real noise_sample_na;
  real decision_na;

  // Each draw mixes the seed with its own count (SplitMix64), so an instance's noise depends only on its seed and
  // not on when the seed was set.
  function automatic real uniform(input logic [63:0] count);
    logic [63:0] z;
    z = seed + count * Golden;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(64'(2 * draws + 1))));
    normal = radius * $cos(TwoPi * uniform(64'(2 * draws + 2)));
    draws++;
  endfunction

  initial begin
    q = 1'b0;
    v = 1'b0;
  end

  // Q = (dI + s Im - Ioff + n > 0)
  always @(posedge ck) begin
    margin_na = (mp ? margin_plus_na : 0.0) - (mn ? margin_minus_na : 0.0);
    noise_sample_na = noise_na * normal();
    decision_na = difference_na + margin_na - offset_na + noise_sample_na;
    q <= #(ResolveTime) decision_na > 0.0;
    v <= #(ResolveTime) 1'b1;
  end

  always @(negedge ck)
    v <= #(ResetTime) 1'b0;

endmodule
