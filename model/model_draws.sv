`timescale 1ns / 1ps

package model_draws;

  localparam logic [63:0] Golden = 64'h9E3779B97F4A7C15;
  localparam real TwoPi = 6.283185307179586;

  // SplitMix64 of a seed and a count, so that a draw depends on its count alone and not on when it is made
  function automatic logic [63:0] mixed(input logic [63:0] seed, input logic [63:0] count);
    logic [63:0] z;
    z = seed + count * Golden;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(input logic [63:0] seed, input logic [63:0] count);
    return (real'(mixed(seed, count) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller on counts 2 index + 1 and 2 index + 2
  function automatic real normal(input logic [63:0] seed, input int index);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(seed, 64'(2 * index + 1))));
    return radius * $cos(TwoPi * uniform(seed, 64'(2 * index + 2)));
  endfunction

endpackage
