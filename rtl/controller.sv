`timescale 1ns / 1ps

module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [2:0]  trim,
    input  logic [15:0] q,
    input  logic [15:0] v,
    output logic        decide,
    output logic        mp,
    output logic        mn,
    output logic        bias_en,
    output logic [2:0]  trimq,
    output logic [15:0] id,
    output logic [15:0] mask,
    output logic        sdo,
    output logic        id_valid
);

  // sequence periods, counted from the first cycle with bias_en high
  localparam int SettleCycles = 4;
  localparam int DecisionsPerMargin = 8;
  localparam int StreamBits = 32;

  localparam int FirstDecision = SettleCycles;
  localparam int FirstPlus = FirstDecision + DecisionsPerMargin;
  localparam int FirstMinus = FirstPlus + DecisionsPerMargin;
  localparam int LastDecision = FirstMinus + DecisionsPerMargin - 1;
  localparam int FirstShift = LastDecision + 1;
  localparam int LastShift = FirstShift + StreamBits - 1;
  localparam int ValidCycle = LastShift + 1;
  localparam int DoneCycle = ValidCycle + 1;

  logic        en_meta;
  logic        en_sync;
  logic        running;
  logic [5:0]  cycle_count;
  logic [15:0] reference;
  logic [15:0] q_fall;
  logic [15:0] v_fall;
  logic        decide_enable;

  logic        armed;
  logic        in_decision;
  logic        first_decision;
  logic [15:0] disagree;
  logic [15:0] mask_next;
  logic [31:0] stream;
  logic [4:0]  stream_offset;

  // enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // per-bit screen
  assign in_decision = running && cycle_count >= 6'(FirstDecision) && cycle_count <= 6'(LastDecision);
  assign first_decision = cycle_count == 6'(FirstDecision);
  assign disagree = first_decision ? 16'h0000 : q_fall ^ reference;
  // v is read here on the rising edge that closes the decision, when every
  // slice must already be in precharge
  assign mask_next = mask | ~v_fall | v | disagree;

  assign id = reference & ~mask;
  assign stream = {mask, id};
  assign stream_offset = 5'(cycle_count - 6'(LastDecision));

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycle_count <= '0;
      bias_en <= 1'b0;
      trimq <= '0;
      reference <= '0;
      mask <= '0;
      sdo <= 1'b0;
      id_valid <= 1'b0;
    end else if (!en_sync) begin
      // bias_en stays up one cycle after the abort so that the last
      // decide edge can leave the delay line before its bias is removed
      running <= 1'b0;
      bias_en <= bias_en && running;
      sdo <= 1'b0;
      id_valid <= 1'b0;
    end else if (!running) begin
      running <= 1'b1;
      cycle_count <= '0;
      bias_en <= 1'b1;
      trimq <= trim;
      reference <= '0;
      mask <= '0;
      sdo <= 1'b0;
      id_valid <= 1'b0;
    end else begin
      if (cycle_count != 6'(DoneCycle))
        cycle_count <= cycle_count + 6'd1;

      bias_en <= cycle_count < 6'(FirstShift);

      if (in_decision) begin
        mask <= mask_next;
        if (first_decision)
          reference <= q_fall;
      end

      // the first stream bit leaves on the edge that closes the last decision
      if (cycle_count == 6'(LastDecision))
        sdo <= reference[0] & ~mask_next[0];
      else if (cycle_count >= 6'(FirstShift) && cycle_count < 6'(LastShift))
        sdo <= stream[stream_offset];
      else
        sdo <= 1'b0;

      if (cycle_count == 6'(ValidCycle))
        id_valid <= 1'b1;
    end
  end

  // falling-edge sampling and margin select
  assign armed = running && en_sync;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decide_enable <= 1'b0;
      mp <= 1'b0;
      mn <= 1'b0;
      q_fall <= '0;
      v_fall <= '0;
    end else begin
      if (decide_enable) begin
        q_fall <= q;
        v_fall <= v;
      end
      decide_enable <= armed && cycle_count >= 6'(FirstDecision - 1) && cycle_count < 6'(LastDecision);
      mp <= armed && cycle_count >= 6'(FirstPlus - 1) && cycle_count < 6'(FirstMinus - 1);
      mn <= armed && cycle_count >= 6'(FirstMinus - 1) && cycle_count < 6'(LastDecision);
    end
  end

  // decide enable only changes while clk is low, so every pulse is a whole high phase
  assign decide = clk & decide_enable;

endmodule
