// Self-test of the receiver through its test-current injector. A rising edge of start_i enables
// the injector and sends PRBS7 (x^7 + x^6 + 1) on inj_o, and after 100 clocks of settling a
// checker that predicts each bit of dout_i from the seven before it locks onto the sliced data.
// Once locked the checker free-runs as the reference for 254 compared bits, so the latency from
// inj_o to dout_i needs no setting and a single wrong bit counts once. The run ends with done_o
// and a saturating error count, and pass_o needs no error and exactly 128 ones, so a stuck dout_i
// fails.

module self_test (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       dout_i,
  output logic       inj_o,
  output logic       inj_en_o,
  output logic       pass_o,
  output logic       done_o,
  output logic [7:0] errors_o
);

  localparam logic [6:0] Seed         = 7'h7f;
  localparam logic [7:0] SettleClocks = 8'd100;
  localparam logic [7:0] LockClocks   = 8'd127;
  localparam logic [7:0] CheckBits    = 8'd254;
  localparam logic [7:0] ExpectedOnes = 8'd128;
  localparam logic [2:0] LockRun      = 3'd7;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Lock,
    Check,
    Done
  } state_e;

  state_e     state_d, state_q;
  logic [7:0] count_d, count_q;
  logic [6:0] pattern_d, pattern_q;
  logic [6:0] checker_d, checker_q;
  logic [2:0] run_d, run_q;
  logic [7:0] errors_d, errors_q;
  logic [7:0] ones_d, ones_q;
  logic       inj_en_d, inj_en_q;
  logic       pass_d, pass_q;
  logic       done_d, done_q;

  // Start synchroniser and edge detect
  // start_i follows the enable pin and has no timing relation to clk_i. A start_i that is
  // already high when reset ends counts as a rising edge.
  logic [2:0] start_q;
  logic       start_pulse;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q <= '0;
    end else begin
      start_q <= {start_q[1:0], start_i};
    end
  end

  assign start_pulse = start_q[1] & ~start_q[2];

  // Sliced bit capture
  // dout_i is valid from 0.5 ns after a rising edge to the next rising edge. It is sampled on
  // the falling edge, near the middle of that window, so that neither setup nor hold depends
  // on the slicer's clock-to-output delay.
  logic dout_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dout_q <= 1'b0;
    end else begin
      dout_q <= dout_i;
    end
  end

  // Rising-edge stage after the sampler
  // From the falling edge the checker's compare and counters had half a period, which the slow
  // Liberty corner does not meet. The stage costs one clock of latency, which the self-synchronising
  // checker absorbs.
  logic dout_r;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dout_r <= 1'b0;
    end else begin
      dout_r <= dout_q;
    end
  end

  // Checker prediction
  // An all-zero register predicts zeros forever, so it never counts as a match and a dout_i
  // stuck at 0 can never lock.
  logic predicted;
  logic match;

  assign predicted = checker_q[6] ^ checker_q[5];
  assign match     = (checker_q != '0) && (predicted == dout_r);

  // Next states
  logic [6:0] pattern_next;
  logic [6:0] checker_tracking;
  logic [6:0] checker_free;

  assign pattern_next     = {pattern_q[5:0], pattern_q[6] ^ pattern_q[5]};
  assign checker_tracking = {checker_q[5:0], dout_r};
  assign checker_free     = {checker_q[5:0], predicted};

  // Sequence and datapath
  always_comb begin
    state_d   = state_q;
    count_d   = count_q + 8'd1;
    pattern_d = pattern_next;
    checker_d = checker_tracking;
    run_d     = match ? ((run_q == LockRun) ? run_q : run_q + 3'd1) : '0;
    errors_d  = errors_q;
    ones_d    = ones_q;
    inj_en_d  = inj_en_q;
    pass_d    = pass_q;
    done_d    = done_q;

    unique case (state_q)
      Idle, Done: begin
        count_d   = count_q;
        pattern_d = pattern_q;
        checker_d = checker_q;
        run_d     = run_q;

        if (start_pulse) begin
          state_d   = Settle;
          count_d   = '0;
          pattern_d = Seed;
          checker_d = '0;
          run_d     = '0;
          errors_d  = '0;
          ones_d    = '0;
          inj_en_d  = 1'b1;
          pass_d    = 1'b0;
          done_d    = 1'b0;
        end
      end

      // The checker shifts dout_i in from the start, so it already holds settled data when
      // the wait ends and can lock on the first clock of Lock.
      Settle: begin
        if (count_q == SettleClocks - 8'd1) begin
          state_d = Lock;
          count_d = '0;
        end
      end

      // Lock needs seven successive matches, the present bit included, so the register holds a
      // valid PRBS7 state and the bit shifted in on the lock edge equals the prediction.
      Lock: begin
        if (run_d == LockRun) begin
          state_d = Check;
          count_d = '0;
        end else if (count_q == LockClocks - 8'd1) begin
          // A run that never locked checked nothing, so it reports a full error count rather
          // than zero errors.
          state_d   = Done;
          pattern_d = '0;
          errors_d  = '1;
          inj_en_d  = 1'b0;
          pass_d    = 1'b0;
          done_d    = 1'b1;
        end
      end

      // The checker free-runs from here, so one wrong bit of dout_i is one error instead of
      // three.
      Check: begin
        checker_d = checker_free;
        ones_d    = ones_q + {7'd0, dout_r};

        if ((dout_r != predicted) && (errors_q != '1)) begin
          errors_d = errors_q + 8'd1;
        end

        if (count_q == CheckBits - 8'd1) begin
          state_d   = Done;
          pattern_d = '0;
          inj_en_d  = 1'b0;
          pass_d    = (errors_d == '0) && (ones_d == ExpectedOnes);
          done_d    = 1'b1;
        end
      end

      default: begin
        state_d   = Idle;
        pattern_d = '0;
        inj_en_d  = 1'b0;
      end
    endcase
  end

  // Registers
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      count_q   <= '0;
      pattern_q <= '0;
      checker_q <= '0;
      run_q     <= '0;
      errors_q  <= '0;
      ones_q    <= '0;
      inj_en_q  <= 1'b0;
      pass_q    <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      state_q   <= state_d;
      count_q   <= count_d;
      pattern_q <= pattern_d;
      checker_q <= checker_d;
      run_q     <= run_d;
      errors_q  <= errors_d;
      ones_q    <= ones_d;
      inj_en_q  <= inj_en_d;
      pass_q    <= pass_d;
      done_q    <= done_d;
    end
  end

  // inj output register
  // inj leaves from a register of its own, so that the flow can clock it straight from the clock
  // pin and hold its clock-to-pin delay within the injector's budget.
  logic inj_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      inj_q <= 1'b0;
    end else begin
      inj_q <= pattern_q[6];
    end
  end

  assign inj_o    = inj_q;
  assign inj_en_o = inj_en_q;
  assign pass_o   = pass_q;
  assign done_o   = done_q;
  assign errors_o = errors_q;

endmodule
