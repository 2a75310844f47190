`timescale 1ps / 1fs

// the model under the link bench's timing and light
module receiver_model_tb;

  localparam real BitPs  = 2000.0;
  localparam real EdgePs = 100.0;

  logic clk    = 1'b0;
  logic en     = 1'b0;
  logic fast   = 1'b0;
  logic inj    = 1'b0;
  logic inj_en = 1'b0;
  real  pd_ua  = 0.0;
  logic dout;
  real  icor_ua;
  real  rssi_ua;

  receiver_model dut (
    .clk_i     (clk),
    .en_i      (en),
    .fast_i    (fast),
    .inj_i     (inj),
    .inj_en_i  (inj_en),
    .pd_ua_i   (pd_ua),
    .dout_o    (dout),
    .icor_ua_o (icor_ua),
    .rssi_ua_o (rssi_ua)
  );

`ifdef MODEL_PARAMS
  `include "model_params.svh"
`endif

  // Settings
  string  pattern_file, decisions_file, trace_file, rssi_file;
  real    start_ns, stop_ns, fast_on_ns, fast_off_ns, trace_from_ns, peak_ua;
  integer bits;
  logic   pattern [0:65535];
  integer handle, decisions, trace, rssi_trace, code;
  logic   bit_value;

  initial begin
    if (!$value$plusargs("pattern=%s", pattern_file)) $fatal(1, "no +pattern");
    if (!$value$plusargs("decisions=%s", decisions_file)) $fatal(1, "no +decisions");
    if (!$value$plusargs("start_ns=%f", start_ns)) start_ns = 20.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns");
    if (!$value$plusargs("fast_on_ns=%f", fast_on_ns)) fast_on_ns = 80.0;
    if (!$value$plusargs("fast_off_ns=%f", fast_off_ns)) fast_off_ns = 180.0;
    if (!$value$plusargs("trace_from_ns=%f", trace_from_ns)) trace_from_ns = -1.0;
    if (!$value$plusargs("peak_ua=%f", peak_ua)) peak_ua = 100.0;
    if (peak_ua <= 0.0) $fatal(1, "+peak_ua must be positive");

    bits   = 0;
    handle = $fopen(pattern_file, "r");
    if (handle == 0) $fatal(1, "cannot read %s", pattern_file);
    while (!$feof(handle) && bits < 65536) begin
      code = $fscanf(handle, "%b\n", bit_value);
      if (code == 1) begin
        pattern[bits] = bit_value;
        bits = bits + 1;
      end else if (!$feof(handle)) begin
        $fatal(1, "%s: not a bit after %0d bits", pattern_file, bits);
      end
    end
    $fclose(handle);
    if (bits == 0) $fatal(1, "%s: no bits", pattern_file);

    decisions = $fopen(decisions_file, "w");
    if (decisions == 0) $fatal(1, "cannot write %s", decisions_file);
    trace = 0;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0) $fatal(1, "cannot write %s", trace_file);
    end
    rssi_trace = 0;
    if ($value$plusargs("rssi_trace=%s", rssi_file)) begin
      rssi_trace = $fopen(rssi_file, "w");
      if (rssi_trace == 0) $fatal(1, "cannot write %s", rssi_file);
    end
  end

  // Controls, at the middle of the transistor bench's edges
  initial begin
    #(start_ns * 1000.0 + 50.0) en = 1'b1;
  end

  initial begin
    #(fast_on_ns * 1000.0 + 50.0) fast = 1'b1;
    #((fast_off_ns - fast_on_ns) * 1000.0) fast = 1'b0;
  end

  initial begin
    #1575.0;
    forever begin
      clk = 1'b1;
      #1000.0 clk = 1'b0;
      #1000.0;
    end
  end

  // Photocurrent of peak_ua with linear 100 ps edges
  real    since_ps, previous_ua, target_ua;
  integer index;

  always #10 begin
    since_ps = $realtime - start_ns * 1000.0;
    if (since_ps < 0.0) begin
      pd_ua = 0.0;
    end else begin
      index       = $rtoi(since_ps / BitPs);
      target_ua   = (index < bits && pattern[index]) ? peak_ua : 0.0;
      previous_ua = (index > 0 && index - 1 < bits && pattern[index - 1]) ? peak_ua : 0.0;
      if (since_ps - index * BitPs < EdgePs) begin
        pd_ua = previous_ua + (target_ua - previous_ua) * (since_ps - index * BitPs) / EdgePs;
      end else begin
        pd_ua = target_ua;
      end
    end
  end

  // dout at the two ends of its valid window, as the transistor bench reads it
  real  edge_s;
  logic early, late;

  always @(posedge clk) begin
    edge_s = $realtime * 1e-12;
    #500.0 early = dout;
    #1450.0 late = dout;
    $fdisplay(decisions, "%.6e %b %b", edge_s, early, late);
  end

  // Correction current at the fall of fast
  initial begin
    #(fast_off_ns * 1000.0);
    $display("icor_fast_fall_ua = %.4f", icor_ua);
  end

  // Eye trace: TIA output and correction current every 20 ps
  always #20 begin
    if (trace != 0 && trace_from_ns >= 0.0 && $realtime >= trace_from_ns * 1000.0)
      $fdisplay(trace, "%.5e %.6e %.4f", $realtime * 1e-12, dut.out_v, icor_ua);
  end

  // Signal-strength current every 1 ns
  always #1000 begin
    if (rssi_trace != 0) $fdisplay(rssi_trace, "%.6e %.5f", $realtime * 1e-12, rssi_ua);
  end

  initial begin
    #(stop_ns * 1000.0);
    $fclose(decisions);
    if (trace != 0) $fclose(trace);
    if (rssi_trace != 0) $fclose(rssi_trace);
    $finish;
  end

endmodule
