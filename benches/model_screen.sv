`timescale 1ns / 1ps

module model_screen;

  import model_plusargs::*;

  localparam realtime Period = 1000ns;
  localparam realtime Guard = 2ns;
  localparam int Decisions = 24;
  localparam int PerMargin = 8;

  logic        ck = 1'b0;
  logic        mp = 1'b0;
  logic        mn = 1'b0;
  logic        q;
  logic        v;
  real         difference_na;
  real         margin_plus_na;
  real         margin_minus_na;
  real         offset_na;
  real         noise_na;
  logic [63:0] seed;

  slice_model dut (.*);

  // 24 decisions, margin legs changed after the 8th and 16th falling edges
  initial begin
    difference_na = required_real("difference_na");
    margin_plus_na = required_real("margin_plus_na");
    margin_minus_na = required_real("margin_minus_na");
    offset_na = required_real("offset_na");
    noise_na = required_real("noise_na");
    seed = required_seed();

    for (int decision = 0; decision < Decisions; decision++) begin
      mp = decision >= PerMargin && decision < 2 * PerMargin;
      mn = decision >= 2 * PerMargin;
      #(Period / 2) ck = 1'b1;
      #(Period / 2 - Guard);
      $write("decision %0d q %0d resolved %0d", decision, q, v);
      #Guard ck = 1'b0;
      #(Period / 2 - Guard);
      $display(" reset %0d", v);
      #Guard;
    end
    $finish(0);
  end

endmodule
