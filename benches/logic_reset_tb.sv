`timescale 1ps / 1ps

// unknown outputs of self_test after reset, with unknown and floating inputs

module logic_reset_tb;

  localparam time ClockPeriod = 2000;
  localparam int  ResetClocks = 4;
  localparam int  IdleClocks  = 20;
  localparam int  RunClocks   = 150;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'bx;
  logic       dout = 1'bx;
  logic       inj;
  logic       inj_en;
  logic       pass;
  logic       done;
  logic [7:0] errors;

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

  wire [11:0] outputs = {inj, inj_en, pass, done, errors};

  int unknowns = 0;
  int samples  = 0;

  task automatic count();
    samples++;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    end
  endtask

  // Reset with start and dout at level, then idle with start low
  task automatic reset_and_idle(input logic level);
    @(negedge clk);
    start = level;
    dout  = level;
    #1;
    rst_n = 1'b0;
    #1;
    count();
    repeat (ResetClocks) begin
      @(negedge clk);
      count();
    end

    rst_n = 1'b1;
    start = 1'b0;
    repeat (IdleClocks) begin
      @(posedge clk);
      #1;
      count();
      @(negedge clk);
      count();
    end
  endtask

  initial begin
    // Reset before the first clock edge
    #(ClockPeriod / 4);
    rst_n = 1'b0;
    #1;
    count();
    #(ClockPeriod);
    rst_n = 1'b1;

    reset_and_idle(1'bx);
    reset_and_idle(1'bz);

    // Reset in a run that read unknown bits
    start = 1'b1;
    dout  = 1'bx;
    repeat (RunClocks) @(negedge clk);
    reset_and_idle(1'bx);

    $display("%0d output bits at %0d points", $bits(outputs), samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
