`timescale 1ns / 1ps

// defaults in the 1 ns time unit, since Icarus reads a time literal here as zero
module mooring_id_model #(
    parameter realtime InsertionDelay = 2.0,
    parameter realtime TapSpacing = 5.0,
    parameter realtime ResolveTime = 60.0,
    parameter realtime ResetTime = 10.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [2:0]  trim,
    output logic [15:0] id,
    output logic [15:0] mask,
    output logic        sdo,
    output logic        id_valid
);

  localparam int Slices = 16;

  // Per-slice parameters in nA, written by the bench before the first trigger. The margins are those at TRIM
  // code 3 and are scaled here with the registered code. They start at zero and are not initialised here, because
  // an initial block of the model would race the bench's writes at time zero.
  real       difference_na [Slices];
  real       margin_plus_na [Slices];
  real       margin_minus_na [Slices];
  real       offset_na [Slices];
  real       noise_na [Slices];
  bit [63:0] seed [Slices];

  logic              decide;
  logic              mp;
  logic              mn;
  logic              bias_en;
  logic [2:0]        trimq;
  logic [Slices-1:0] tap = '0;
  logic [Slices-1:0] ck;
  logic [Slices-1:0] q;
  logic [Slices-1:0] v;
  real               margin_scale;

  controller control (
      .clk,
      .rst_n,
      .en,
      .trim,
      .q,
      .v,
      .decide,
      .mp,
      .mn,
      .bias_en,
      .trimq,
      .id,
      .mask,
      .sdo,
      .id_valid
  );

  // margin against that of code 3, since it is (TRIMQ + 1) x IREF/320
  assign margin_scale = (real'(trimq) + 1.0) / 4.0;

  for (genvar i = 0; i < Slices; i++) begin : slice
    real margin_plus_scaled_na;
    real margin_minus_scaled_na;

    assign margin_plus_scaled_na = margin_plus_na[i] * margin_scale;
    assign margin_minus_scaled_na = margin_minus_na[i] * margin_scale;

    // delay line tap, every edge carried, held low while the bias is off
    always @(decide) tap[i] <= #(InsertionDelay + i * TapSpacing) decide;
    assign ck[i] = tap[i] & bias_en;

    slice_model #(
        .ResolveTime(ResolveTime),
        .ResetTime(ResetTime)
    ) bit_slice (
        .ck(ck[i]),
        .mp,
        .mn,
        .difference_na(difference_na[i]),
        .margin_plus_na(margin_plus_scaled_na),
        .margin_minus_na(margin_minus_scaled_na),
        .offset_na(offset_na[i]),
        .noise_na(noise_na[i]),
        .seed(seed[i]),
        .q(q[i]),
        .v(v[i])
    );
  end

endmodule
