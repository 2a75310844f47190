`timescale 1ps / 1fs

// self_test around the receiver model, each case with its own model and self_test from reset

module logic_tb;

  localparam time ClockPeriod   = 2000;
  localparam time FirstRise     = 1600;
  localparam time ResetRelease  = 10_000;
  localparam time StartTime     = 20_000;
  localparam time FastOn        = 80_000;
  localparam time FastOff       = 180_000;
  localparam int  TimeoutClocks = 600;
  localparam int  MaxLatency    = 40;

  // The checker locks within 230 clocks of start or gives up, and then compares 254 bits, so bit 300
  // lies inside the compared bits whatever the lock time.
  localparam int  FlipClock     = 300;

  // Latency is read over bits that the checker compares in every run that locks
  localparam int  LatencyFrom   = 240;
  localparam int  LatencyTo     = 350;

  // The model slices a bit one clock after inj changes, which the clean run measures and prints.
  // The checker synchronises itself on dout and needs no latency setting, so a second clean case
  // delays dout by one more clock.
  localparam int Clean       = 0;
  localparam int LaterByOne  = 1;
  localparam int StuckLow    = 2;
  localparam int StuckHigh   = 3;
  localparam int FlippedBit  = 4;
  localparam int Cases       = 5;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic start = 1'b0;
  logic fast  = 1'b0;
  real  dark  = 0.0;

  // Shared stimulus
  initial begin
    #(FirstRise - ClockPeriod / 2);
    forever #(ClockPeriod / 2) clk = ~clk;
  end

  initial begin
    #(ResetRelease) rst_n = 1'b1;
  end

  initial begin
    #(StartTime);
    en    = 1'b1;
    start = 1'b1;
  end

  initial begin
    #(FastOn)  fast = 1'b1;
    #(FastOff - FastOn) fast = 1'b0;
  end

  int clocks = -1;

  always @(posedge clk) begin
    if (start) clocks <= clocks + 1;
  end

  // Outcomes
  bit         finished [Cases];
  bit         timed_out[Cases];
  logic       pass_seen[Cases];
  logic [7:0] errors_seen[Cases];
  int         done_clock[Cases];
  int         latency[Cases];
  logic       sent  [Cases][TimeoutClocks + 1];
  logic       sliced[Cases][TimeoutClocks + 1];

  // Icarus 13 crashes on a variable declared inside a loop of an automatic function, so same is
  // declared at the top.
  function automatic int find_latency(int c);
    bit same;

    for (int l = 0; l <= MaxLatency; l++) begin
      same = 1'b1;
      for (int n = LatencyFrom; n <= LatencyTo; n++) begin
        if (sliced[c][n] !== sent[c][n - l]) same = 1'b0;
      end
      if (same) return l;
    end
    return -1;
  endfunction

  for (genvar c = 0; c < Cases; c++) begin : g_case
    logic       dout_model;
    logic       dout_held;
    logic       dout_later;
    logic       flip = 1'b0;
    logic       dout_checked;
    logic       inj;
    logic       inj_en;
    logic       pass;
    logic       done;
    logic [7:0] errors;
    real        icor_ua;

    receiver_model u_model (
      .clk_i     (clk),
      .en_i      (en),
      .fast_i    (fast),
      .inj_i     (inj),
      .inj_en_i  (inj_en),
      .pd_ua_i   (dark),
      .dout_o    (dout_model),
      .icor_ua_o (icor_ua)
    );

    // Faults between the model and the checker
    always @(negedge clk) dout_held <= dout_model;
    always @(posedge clk) dout_later <= dout_held;
    always @(posedge clk) flip <= (c == FlippedBit) && (clocks + 1 == FlipClock);

    assign dout_checked = (c == LaterByOne) ? dout_later :
                          (c == StuckLow)   ? 1'b0 :
                          (c == StuckHigh)  ? 1'b1 :
                          dout_model ^ flip;

    self_test u_self_test (
      .clk_i    (clk),
      .rst_ni   (rst_n),
      .start_i  (start),
      .dout_i   (dout_checked),
      .inj_o    (inj),
      .inj_en_o (inj_en),
      .pass_o   (pass),
      .done_o   (done),
      .errors_o (errors)
    );

    // Bit history for the latency
    always @(negedge clk) begin
      if (clocks >= 0 && clocks <= TimeoutClocks) begin
        sent[c][clocks]   = inj & inj_en;
        sliced[c][clocks] = dout_model;
      end
    end

    // Run end or time-out
    always @(negedge clk) begin
      if (!finished[c] && clocks >= 0) begin
        if (done === 1'b1) begin
          finished[c]    = 1'b1;
          pass_seen[c]   = pass;
          errors_seen[c] = errors;
          done_clock[c]  = clocks;
          latency[c]     = find_latency(c);
        end else if (clocks >= TimeoutClocks) begin
          finished[c]    = 1'b1;
          timed_out[c]   = 1'b1;
          pass_seen[c]   = pass;
          errors_seen[c] = errors;
          latency[c]     = -1;
        end
      end
    end
  end

  // Judgement
  function automatic bit all_finished();
    foreach (finished[c]) if (!finished[c]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit expected(int c);
    if (timed_out[c]) return 1'b0;
    case (c)
      Clean, LaterByOne: return pass_seen[c] === 1'b1 && errors_seen[c] === 8'd0;
      FlippedBit:        return pass_seen[c] === 1'b0 && errors_seen[c] === 8'd1;
      default:           return pass_seen[c] === 1'b0;
    endcase
  endfunction

  function automatic string name(int c);
    case (c)
      Clean:      return "clean run";
      LaterByOne: return "clean run, one more clock before the checker";
      StuckLow:   return "dout stuck at 0";
      StuckHigh:  return "dout stuck at 1";
      default:    return "one flipped bit";
    endcase
  endfunction

  function automatic string expectation(int c);
    case (c)
      Clean, LaterByOne: return "expected pass 1 errors 0";
      FlippedBit:        return "expected pass 0 errors 1";
      default:           return "expected pass 0";
    endcase
  endfunction

  initial begin
    int failures;

    while (!all_finished()) @(posedge clk);

    failures = 0;
    for (int c = 0; c < Cases; c++) begin
      string outcome;
      string verdict;

      if (timed_out[c]) begin
        outcome = $sformatf("no done within %0d clocks", TimeoutClocks);
      end else begin
        outcome = $sformatf("done 1 pass %b errors %0d at clock %0d", pass_seen[c], errors_seen[c],
                            done_clock[c]);
      end
      if (expected(c)) begin
        verdict = "ok";
      end else begin
        verdict = "FAILED";
        failures++;
      end
      $display("%s: %s, %s: %s", name(c), outcome, expectation(c), verdict);
    end

    if (latency[Clean] < 0) begin
      $display("clean run: the model's dout follows inj at no latency up to %0d clocks", MaxLatency);
    end else if (latency[Clean] == 1) begin
      $display("clean run: the model's dout follows inj 1 clock later");
    end else begin
      $display("clean run: the model's dout follows inj %0d clocks later", latency[Clean]);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
