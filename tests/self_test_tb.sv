`timescale 1ps / 1ps

// self-checking bench for self_test

module self_test_tb;

  localparam time ClockPeriod = 2000;
  localparam time DoutDelay   = 500;
  localparam int  RunClocks   = 1000;

  typedef enum int {
    Loopback,
    StuckLow,
    StuckHigh,
    Unknown
  } receiver_e;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       dout;
  logic       inj;
  logic       inj_en;
  logic       pass;
  logic       done;
  logic [7:0] errors;

  receiver_e receiver   = Loopback;
  int        latency    = 3;
  int        flip_clock = -1;
  int        clocks     = 0;
  int        passed     = 0;
  int        failed     = 0;

  self_test dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .start_i  (start),
    .dout_i   (dout),
    .inj_o    (inj),
    .inj_en_o (inj_en),
    .pass_o   (pass),
    .done_o   (done),
    .errors_o (errors)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // Receiver stand-in
  // The injected bit reaches dout after latency clocks and changes 0.5 ns after a rising edge,
  // as the slicer's output does. A dark receiver slices zeros.
  logic [63:0] sliced = '0;

  always @(posedge clk) begin
    sliced <= {sliced[62:0], inj & inj_en};
    clocks <= clocks + 1;
  end

  always @(posedge clk) begin
    #(DoutDelay);
    case (receiver)
      Loopback:  dout = sliced[latency - 1] ^ (clocks == flip_clock);
      StuckLow:  dout = 1'b0;
      StuckHigh: dout = 1'b1;
      default:   dout = 1'bx;
    endcase
  end

  // Checks
  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: done=%b pass=%b errors=%0d", name, done, pass, errors);
    end
  endtask

  // Icarus 13 misreads $isunknown of a concatenation inside a function, so the outputs are
  // gathered on a wire first.
  wire [11:0] outputs = {inj, inj_en, pass, done, errors};

  function automatic bit outputs_known();
    return !$isunknown(outputs);
  endfunction

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Starts a run and waits for done, with flip_clock counted from the start.
  task automatic run(input int flip_after);
    int waited;

    @(negedge clk);
    flip_clock = (flip_after < 0) ? -1 : clocks + flip_after;
    start = 1'b1;
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (!(done === 1'b1) && waited < RunClocks);
    start = 1'b0;
    flip_clock = -1;
  endtask

  task automatic loopback_case(input int clocks_of_latency);
    string name;

    name = $sformatf("loopback, latency %0d", clocks_of_latency);
    receiver = Loopback;
    latency = clocks_of_latency;
    apply_reset();
    run(-1);
    check(name, done === 1'b1 && pass === 1'b1 && errors === 8'd0 && inj_en === 1'b0);
    $display("%s: pass=%b errors=%0d", name, pass, errors);
  endtask

  task automatic stuck_case(input receiver_e stuck);
    string name;

    name = (stuck == StuckLow) ? "dout stuck at 0" : "dout stuck at 1";
    receiver = stuck;
    apply_reset();
    run(-1);
    check(name, done === 1'b1 && pass === 1'b0);
    $display("%s: pass=%b errors=%0d", name, pass, errors);
  endtask

  initial begin
    rst_n = 1'b1;
    start = 1'b0;

    // Reset with dout unknown
    // The outputs must be known during reset and stay known while idle, whatever dout does.
    receiver = Unknown;
    begin
      bit known;

      apply_reset();
      known = outputs_known();
      repeat (20) begin
        @(negedge clk);
        known &= outputs_known() && inj_en === 1'b0 && done === 1'b0 && pass === 1'b0;
      end
      check("outputs known after reset", known);
      $display("outputs known after reset: %0d", known);
    end

    // Reset in the middle of a run
    receiver = Loopback;
    begin
      bit known;

      apply_reset();
      @(negedge clk);
      start = 1'b1;
      repeat (150) @(negedge clk);
      rst_n = 1'b0;
      #1;
      known = outputs_known() && inj_en === 1'b0 && inj === 1'b0 && done === 1'b0;
      @(negedge clk);
      start = 1'b0;
      rst_n = 1'b1;
      check("outputs known after a reset in a run", known);
    end

    // Loopback
    loopback_case(1);
    loopback_case(3);
    loopback_case(40);

    // A second run without reset
    receiver = Loopback;
    latency = 3;
    run(-1);
    check("second run without reset", done === 1'b1 && pass === 1'b1 && errors === 8'd0);
    $display("second run without reset: pass=%b errors=%0d", pass, errors);

    // Stuck dout
    stuck_case(StuckLow);
    stuck_case(StuckHigh);

    // One flipped bit inside the compared window
    receiver = Loopback;
    latency = 3;
    apply_reset();
    run(200);
    check("one flipped bit", done === 1'b1 && pass === 1'b0 && errors === 8'd1);
    $display("one flipped bit: pass=%b errors=%0d", pass, errors);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
