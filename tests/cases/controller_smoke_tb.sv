`timescale 1ns / 1ps

module controller_smoke_tb;

  localparam realtime Period = 1000ns;
  localparam int PeriodTicks = 1000;
  localparam realtime InsertionDelay = 2ns;
  localparam realtime TapSpacing = 5ns;
  localparam realtime ResolveDelay = 60ns;
  localparam realtime ResetDelay = 10ns;

  // sequence in cycles from the trigger edge
  localparam int TriggerToValid = 63;
  localparam int BiasRise = 2;
  localparam int BiasFall = 31;
  localparam int FirstDecide = 6;
  localparam int Decisions = 24;
  localparam int FirstStream = 30;
  localparam int LastCheckedCycle = 66;

  typedef enum {Zero, One, Weak, Flicker, StuckValid, NeverValid, UnresolvedOnce} slice_kind_t;

  // a weak bit resolves to 1 but follows the margin, so the minus phase flips it
  function automatic slice_kind_t kind_of(input int bit_index);
    case (bit_index)
      1, 6, 10, 14: return Zero;
      3:            return StuckValid;
      5:            return Flicker;
      7:            return NeverValid;
      9:            return Weak;
      12:           return UnresolvedOnce;
      default:      return One;
    endcase
  endfunction

  localparam logic [15:0] ExpectedId = 16'hA915;
  localparam logic [15:0] ExpectedMask = 16'h12A8;
  localparam int UnresolvedDecision = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [2:0]  trim = 3'd3;
  logic [15:0] q = '0;
  logic [15:0] v = '0;

  logic        decide;
  logic        mp;
  logic        mn;
  logic        bias_en;
  logic [2:0]  trimq;
  logic [15:0] id;
  logic [15:0] mask;
  logic        sdo;
  logic        id_valid;

  int passed = 0;
  int failed = 0;

  controller dut (.*);

  always #(Period / 2) clk = ~clk;

  // slice models behind the delay line
  for (genvar i = 0; i < 16; i++) begin : slice
    slice_kind_t kind;
    logic ck = 1'b0;
    int decision = 0;

    initial kind = kind_of(i);

    always @(decide) ck <= #(InsertionDelay + i * TapSpacing) decide;

    always @(posedge bias_en) decision = 0;

    always @(posedge ck) begin
      case (kind)
        Zero:    q[i] <= #ResolveDelay 1'b0;
        Weak:    q[i] <= #ResolveDelay !mn;
        Flicker: q[i] <= #ResolveDelay decision[0];
        default: q[i] <= #ResolveDelay 1'b1;
      endcase
      if (kind != NeverValid && !(kind == UnresolvedOnce && decision == UnresolvedDecision))
        v[i] <= #ResolveDelay 1'b1;
      decision = decision + 1;
    end

    always @(negedge ck)
      if (kind != StuckValid)
        v[i] <= #ResetDelay 1'b0;
  end

  // phase checks on every edge
  int decide_phase_errors = 0;
  int margin_phase_errors = 0;
  int decide_without_bias = 0;
  int decide_rises = 0;
  realtime last_decide_fall = 0;
  realtime last_valid_rise = 0;

  always @(posedge decide) begin
    decide_rises++;
    if ($time % PeriodTicks != PeriodTicks / 2) decide_phase_errors++;
    if (!bias_en) decide_without_bias++;
  end

  always @(negedge decide) begin
    last_decide_fall = $realtime;
    if ($time % PeriodTicks != 0) decide_phase_errors++;
  end

  always @(posedge id_valid) last_valid_rise = $realtime;

  always @(mp or mn)
    if (rst_n && $time % PeriodTicks != 0) margin_phase_errors++;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0.2f us", name, $realtime / 1000.0);
    end
  endtask

  task automatic wait_trigger(output realtime trigger);
    do @(posedge clk); while (!en);
    trigger = $realtime;
  endtask

  // one screen, sampled a quarter period after each edge from the trigger edge
  task automatic check_screen(input string name, input realtime trigger, input logic [2:0] trim_expected);
    int bias_errors = 0;
    int decide_errors = 0;
    int margin_errors = 0;
    int stream_errors = 0;
    int valid_errors = 0;
    int trim_errors = 0;
    int rises_before = decide_rises;
    logic [31:0] stream_expected = {ExpectedMask, ExpectedId};
    int k;
    bit deciding;

    for (int n = 0; n <= LastCheckedCycle; n++) begin
      k = n - FirstDecide;
      deciding = k >= 0 && k < Decisions;

      #(trigger + n * Period + Period / 4 - $realtime);
      if (bias_en !== (n >= BiasRise && n < BiasFall)) bias_errors++;
      if (decide !== deciding) decide_errors++;
      if (mp !== (deciding && k >= 8 && k < 16)) margin_errors++;
      if (mn !== (deciding && k >= 16)) margin_errors++;
      if (id_valid !== (n >= TriggerToValid)) valid_errors++;
      if (n >= BiasRise && trimq !== trim_expected) trim_errors++;

      #(Period / 2);
      if (decide !== 1'b0) decide_errors++;
      if (n >= FirstStream && n < FirstStream + 32) begin
        if (sdo !== stream_expected[n - FirstStream]) stream_errors++;
      end else if (sdo !== 1'b0) begin
        stream_errors++;
      end
    end

    check(last_valid_rise - trigger == TriggerToValid * Period, {name, " trigger to id_valid 63 cycles"});
    check(valid_errors == 0, {name, " id_valid held"});
    check(bias_errors == 0, {name, " bias_en window"});
    check(decide_errors == 0 && decide_rises - rises_before == Decisions, {name, " 24 decide pulses"});
    check(margin_errors == 0, {name, " mp and mn phases"});
    check(id === ExpectedId, {name, " id"});
    check(mask === ExpectedMask, {name, " mask"});
    check(stream_errors == 0, {name, " sdo stream"});
    check(trim_errors == 0, {name, " trimq held"});
  endtask

  realtime trigger;
  realtime abort_time;
  realtime bias_fall;
  int rises_at_abort;

  initial begin
    // reset with en low
    #100ns rst_n = 1'b0;
    #100ns;
    check(^{decide, mp, mn, bias_en, trimq, id, mask, sdo, id_valid} !== 1'bx, "outputs known in reset");
    check({decide, mp, mn, bias_en, trimq, id, mask, sdo, id_valid} == '0, "outputs cleared in reset");
    #1200ns rst_n = 1'b1;
    #3300ns;
    check({decide, mp, mn, bias_en, sdo, id_valid} == '0, "idle after reset");

    // screen with trim written mid-screen
    #200ns en = 1'b1;
    wait_trigger(trigger);
    fork
      check_screen("screen", trigger, 3'd3);
      #(15.3us) trim = 3'd6;
    join

    // en low after a screen
    en = 1'b0;
    #(2.5us);
    check(id_valid === 1'b0, "id_valid low after en falls");
    #(2us);
    check(bias_en === 1'b0 && decide === 1'b0, "idle after en falls");

    // abort in the plus phase
    #(0.4us) en = 1'b1;
    wait_trigger(trigger);
    #(18.3us) en = 1'b0;
    abort_time = $realtime;
    @(negedge bias_en);
    bias_fall = $realtime;
    rises_at_abort = decide_rises;
    check(trimq === 3'd6, "trimq registered at the next trigger");
    check(bias_fall - last_decide_fall >= Period, "bias_en falls a cycle after the last decide");
    check(last_decide_fall - abort_time <= 3 * Period, "decide stops after abort");
    #(5.2us);
    check(decide_rises == rises_at_abort && !mp && !mn && !id_valid, "quiet after abort");

    // restart
    en = 1'b1;
    wait_trigger(trigger);
    check_screen("restart", trigger, 3'd6);

    // reset released with en high
    #(0.3us) rst_n = 1'b0;
    #1ns;
    check({decide, mp, mn, bias_en, trimq, id, mask, sdo, id_valid} == '0, "outputs cleared by reset");
    #(2.4us) rst_n = 1'b1;
    wait_trigger(trigger);
    check_screen("reset release", trigger, 3'd6);

    check(decide_phase_errors == 0, "decide edges on clk edges");
    check(margin_phase_errors == 0, "mp and mn change on clk falling");
    check(decide_without_bias == 0, "no decide with bias_en low");

    if (failed != 0) $fatal(1, "controller smoke bench failed");
    $finish;
  end

  initial begin
    #(400us);
    $fatal(1, "controller smoke bench timed out");
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
