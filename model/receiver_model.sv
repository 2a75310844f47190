`timescale 1ps / 1fs

// Real-number model of the receiver, stepped every 10 ps. The photodiode and injector currents,
// less the offset loop's correction, drive a two-pole transimpedance whose output saturates toward
// a limit on each side. A share of the transimpedance passes a slower pole first, a shelf that
// gives the step its tail of a few ns. in_n starts at vdda and settles to its operating point with
// its own time constant, and its excess adds to the output that the loop senses. The loop
// integrates the sensed output through its input filter and its normal and fast-settle
// transconductances, the normal one behind its own mirror pole and limited at its tail current, and
// the fast tail fades after the fall of fast until its switch opens. The integrator is a two-stage
// Miller one, a capacitance with the series resistance that its nulling resistor leaves. Its vint
// starts from the power-down preset above vref, moved by the step that the second stage's start-up
// leaves, and stops at that stage's output limits. Gm2 steers its tail by vint - vref on a tanh
// whose half-tail point sits at a fitted offset above vref. While pd is still high after a wake-up,
// Gm2's pd-side device runs short of headroom and the correction current sags. A tanh limiter with
// a pole and a clocked slicer give dout, and rssi carries the replica's share of the correction
// current. Every tail waits for the bias start-up.
module receiver_model #(
  // supply and bias
  parameter real VddaV          = 1.2,
  parameter real BiasStartS     = 3.6e-9,
  // transimpedance, tia_p - tia_n
  parameter real ZtOhm          = 1520.0,
  parameter real ZtPoleHz       = 700e6,
  parameter real ZtQ            = 0.6,
  parameter real ZtShelfShare   = 0.09,
  parameter real ZtShelfHz      = 110e6,
  parameter real ZtLimitHighV   = 0.44,
  parameter real ZtLimitLowV    = 0.69,
  // input node
  parameter real PdV            = 0.857,
  parameter real ZinOhm         = 590.0,
  parameter real PdPerInN       = 0.5,
  // in_n
  parameter real InNFinalV      = 0.86,
  parameter real InNStartS      = 5.6e-9,
  parameter real InNTauS        = 13.5e-9,
  parameter real InNGain        = -2.0,
  // offset loop
  parameter real SensePoleHz    = 14e6,
  parameter real NormalPoleHz   = 3.6e6,
  parameter real GmNormalS      = 17e-6,
  parameter real Gm1TailA       = 1e-6,
  parameter real GmFastS        = 400e-6,
  parameter real CintF          = 10e-12,
  parameter real CintSeriesOhm  = 0.0,
  parameter real VrefV          = 0.41,
  parameter real PresetV        = 0.10,
  parameter real StartStepV     = 0.0,
  parameter real VintLowV       = 0.03,
  parameter real VintHighV      = 1.05,
  parameter real Gm2S           = 315e-6,
  parameter real Gm2TailA       = 105e-6,
  parameter real Gm2OffsetV     = 0.02,
  parameter real PdKneeV        = 0.72,
  parameter real PdSpanV        = 0.33,
  parameter real VrefDipV       = 0.04,
  parameter real VrefTauS       = 78e-9,
  parameter real FadeStart      = 0.87,
  parameter real FadeTimeS      = 370e-9,
  parameter real HoldDelayS     = 220e-9,
  // injector
  parameter real InjectA        = 100e-6,
  // signal strength, rssi current over the correction current
  parameter real RssiRatio      = 0.1,
  // limiter and slicer
  parameter real LimiterGain    = 16.0,
  parameter real LimiterSwingV  = 0.45,
  parameter real LimiterPoleHz  = 900e6,
  parameter real ClockToOutS    = 0.25e-9
) (
  input  logic clk_i,
  input  logic en_i,
  input  logic fast_i,
  input  logic inj_i,
  input  logic inj_en_i,
  input  real  pd_ua_i,
  output logic dout_o,
  output real  icor_ua_o,
  output real  rssi_ua_o
);

  localparam real StepS   = 10e-12;
  localparam real TwoPi   = 6.283185307179586;
  localparam real ZtOmega = TwoPi * ZtPoleHz;

  // States
  real    enable_time_s, fall_time_s, now_s;
  logic   biased;
  real    in_n_v;
  real    shelf_v, drive_v, out_v, out_slope_v;
  real    sense_v, normal_v;
  real    integral_v, vint_v, gm1_out_a;
  real    fast_tail;
  logic   fast_switch;
  real    limiter_v;
  real    icor_a, inject_a, input_a;
  real    pd_v, vref_shift_v, offset_v, steer_a;
  logic   fast_q;
  logic   decision;

  // share of its current that Gm2's pd-side device keeps as pd rises toward its tail
  function automatic real triode(input real drain_v);
    begin
      if (drain_v <= PdKneeV) triode = 1.0;
      else if (drain_v >= PdKneeV + PdSpanV) triode = 0.0;
      else triode = 1.0 - ((drain_v - PdKneeV) / PdSpanV) ** 2;
    end
  endfunction

  function automatic real clip(input real v);
    begin
      clip = (v < VintLowV) ? VintLowV : ((v > VintHighV) ? VintHighV : v);
    end
  endfunction

  function automatic real tanh_real(input real x);
    real e;
    begin
      e = $exp(-2.0 * ((x < 0.0) ? -x : x));
      tanh_real = ((x < 0.0) ? -1.0 : 1.0) * (1.0 - e) / (1.0 + e);
    end
  endfunction

  // TIA output, linear for a small drive and limited on each side
  function automatic real tia_limit(input real drive);
    begin
      if (drive >= 0.0) tia_limit = ZtLimitHighV * tanh_real(drive / ZtLimitHighV);
      else tia_limit = ZtLimitLowV * tanh_real(drive / ZtLimitLowV);
    end
  endfunction

  initial begin
    enable_time_s = 0.0;
    fall_time_s   = -1.0;
    biased        = 1'b0;
    in_n_v        = VddaV;
    shelf_v       = 0.0;
    out_v         = 0.0;
    out_slope_v   = 0.0;
    sense_v       = 0.0;
    normal_v      = 0.0;
    integral_v    = VrefV + PresetV + StartStepV;
    vint_v        = VrefV + PresetV;
    gm1_out_a     = 0.0;
    fast_tail     = 0.0;
    fast_switch   = 1'b0;
    fast_q        = 1'b0;
    limiter_v     = 0.0;
    icor_a        = 0.0;
    input_a       = 0.0;
    dout_o        = 1'b0;
  end

  // Power-down and wake-up
  always @(posedge en_i) enable_time_s = $realtime * 1e-12;

  always #10 begin
    now_s  = $realtime * 1e-12;
    biased = en_i && (now_s - enable_time_s >= BiasStartS);

    // in_n settles through its divider once the core has pulled its outputs down
    if (!en_i) in_n_v = VddaV;
    else if (now_s - enable_time_s >= InNStartS) in_n_v = in_n_v + StepS * (InNFinalV - in_n_v) / InNTauS;

    if (!biased) begin
      // tails off: both outputs at vdda, vint held at its preset
      shelf_v     = 0.0;
      out_v       = 0.0;
      out_slope_v = 0.0;
      sense_v     = 0.0;
      normal_v    = 0.0;
      integral_v  = VrefV + PresetV + StartStepV;
      vint_v      = VrefV + PresetV;
      gm1_out_a   = 0.0;
      fast_tail   = 0.0;
      fast_switch = 1'b0;
      fall_time_s = -1.0;
      limiter_v   = 0.0;
      icor_a      = 0.0;
      input_a     = 0.0;
    end else begin
      // correction current: Gm2 steers its tail by vint - vref, with vref still recovering from its
      // kick at en. Its pd-side device loses current while pd follows in_n down from vdda, and the
      // pair's common source, which follows vref, is still low.
      vref_shift_v = VrefDipV * $exp(-(now_s - enable_time_s) / VrefTauS);
      pd_v         = PdV + PdPerInN * (in_n_v - InNFinalV) - ZinOhm * input_a;
      offset_v     = vint_v - (VrefV - vref_shift_v) - Gm2OffsetV;
      steer_a      = 0.5 * Gm2TailA * (1.0 + tanh_real(-2.0 * Gm2S * offset_v / Gm2TailA));
      icor_a       = steer_a * triode(pd_v + vref_shift_v) / triode(PdV);

      // transimpedance input, light and injector drawn out of pd, correction sourced into it
      inject_a = (inj_en_i && inj_i) ? InjectA : 0.0;
      input_a  = pd_ua_i * 1e-6 + inject_a - icor_a;

      // shelf, the slow share of the transimpedance
      shelf_v = shelf_v + StepS * TwoPi * ZtShelfHz * (ZtOhm * input_a - shelf_v);

      // the excess of in_n unbalances the pair
      drive_v = tia_limit((1.0 - ZtShelfShare) * ZtOhm * input_a + ZtShelfShare * shelf_v)
                + InNGain * (in_n_v - InNFinalV);

      // two-pole transimpedance
      out_slope_v = out_slope_v + StepS * (ZtOmega * ZtOmega * (drive_v - out_v)
                                           - ZtOmega / ZtQ * out_slope_v);
      out_v       = out_v + StepS * out_slope_v;

      // offset loop: input filter, the normal Gm's mirror pole, fast tail, integrator
      sense_v  = sense_v + StepS * TwoPi * SensePoleHz * (out_v - sense_v);
      normal_v = normal_v + StepS * TwoPi * NormalPoleHz * (sense_v - normal_v);

      if (fast_q && !fast_i) fall_time_s = now_s;

      if (fast_i) begin
        fast_tail   = 1.0;
        fast_switch = 1'b1;
      end else if (fall_time_s >= 0.0) begin
        // the tail's gate ramps after the fall, so its current fades as a square
        fast_tail   = (now_s - fall_time_s < FadeTimeS)
                      ? FadeStart * (1.0 - (now_s - fall_time_s) / FadeTimeS) ** 2 : 0.0;
        fast_switch = (now_s - fall_time_s) < HoldDelayS;
      end else begin
        fast_tail   = 0.0;
        fast_switch = 1'b0;
      end

      // Current into gm1_out flows through CINT and its series resistance and moves vint the other way.
      // The second stage stops vint, and the charge on CINT with it, at its output limits.
      gm1_out_a  = Gm1TailA * tanh_real(GmNormalS * normal_v / Gm1TailA)
                   + (fast_switch ? GmFastS * fast_tail : 0.0) * sense_v;
      integral_v = clip(integral_v - StepS * gm1_out_a / CintF);
      vint_v     = clip(integral_v - CintSeriesOhm * gm1_out_a);

      // limiter
      limiter_v = limiter_v + StepS * TwoPi * LimiterPoleHz
                  * (LimiterSwingV * tanh_real(LimiterGain * out_v / LimiterSwingV) - limiter_v);
    end

    fast_q    = biased && fast_i;
    icor_ua_o = icor_a * 1e6;
    rssi_ua_o = RssiRatio * icor_a * 1e6;
  end

  // Slicer, deciding on the rising clock edge and latching until the next one
  always @(posedge clk_i) begin
    if (biased) begin
      decision = limiter_v > 0.0;
      dout_o <= #(ClockToOutS * 1e12) decision;
    end
  end

endmodule
