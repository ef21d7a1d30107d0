// Docara real-number model: the gain-of-four switched-capacitor stage, phase by phase.
// Each phase change moves charge as the stage does: while clk is low the output follows
// vod1 = ((C2 + C3) vod2 - C1 vid) / C3 through the hold capacitor, and while clk is high it
// moves to the charge-transfer result of the per-side capacitors, less the OTA's input
// (1/beta)(vod2 - vod1)/A(vod), with slew and then one pole. Terms follow "A fully
// differential switched capacitor amplifier: modelling and parameter evaluation", section 4.

`timescale 1ns / 1ps

module docara #(
    // capacitors a side (C11, C21, C31 on the p side), node-A and C1-plate parasitics
    parameter real C11 = 1.0e-12,
    parameter real C12 = 1.0e-12,
    parameter real C21 = 0.25e-12,
    parameter real C22 = 0.25e-12,
    parameter real C31 = 1.0e-12,
    parameter real C32 = 1.0e-12,
    parameter real CP1 = 0.0,
    parameter real CP2 = 0.0,
    parameter real CB1 = 0.0,
    parameter real CB2 = 0.0,

    // references: C2 returns to V_CM in sampling, C3 to V_A in evaluation
    parameter real V_CM = 0.9,
    parameter real V_A = 0.5,
    parameter real V_OCM = 0.9,

    // OTA: the input for an output V_Od is V_Od/A0 + K2 V_Od^2 + K3 V_Od^3 - V_OS
    parameter real A0 = 3.0e4,
    parameter real K2 = 0.0,
    parameter real K3 = 0.0,
    parameter real V_OS = 0.0,
    parameter real V_OS_RESIDUAL = 0.0,
    parameter real OUT_HIGH = 1.55,
    parameter real OUT_LOW = 0.25,
    parameter real GBW_HZ = 3.0e8,
    parameter real P2_HZ = 1.0e9,
    parameter real SLEW_V_PER_NS = 0.5,

    // clk to phase delays, and the cycles the stage needs after power-up
    parameter real T_SAMPLE_NS = 0.5,
    parameter real T_EVAL_NS = 2.9,
    parameter real T_HOLD_NS = 0.5,
    parameter real T_TRACK_NS = 2.5,
    parameter integer STARTUP_CYCLES = 100,
    parameter real STEP_NS = 0.05
) (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output logic ready
);

  localparam real TWO_PI = 6.283185307179586;

  // phase of the stage
  localparam integer HOLD = 0, SAMPLING = 1, EVALUATION = 2;
  integer phase = HOLD;

  // state: differential output, node A a side, C1 bottom island in evaluation
  real v_od = 0.0;
  real v_xp = V_A;
  real v_xn = V_A;
  real v_c1 = V_CM;
  real target = 0.0;
  real tau_ns = 1.0;

  // conserved charges: node A (with C3 in sampling) a side, and the C1 island
  real q_ap = 0.0;
  real q_an = 0.0;
  real q_island = 0.0;

  integer cycles = 0;
  logic clk_seen_low = 1'b0;

  // OTA input (its inp less its inn) for an output v; node A of the n side drives inp
  function automatic real ota_input(input real v);
    ota_input = v / A0 + K2 * v * v + K3 * v * v * v - V_OS;
  endfunction

  function automatic real ota_slope(input real v);
    ota_slope = 1.0 / A0 + 2.0 * K2 * v + 3.0 * K3 * v * v;
  endfunction

  function automatic real clip(input real v);
    real high, low;
    high = 2.0 * (OUT_HIGH - V_OCM);
    low = 2.0 * (OUT_LOW - V_OCM);
    if (-low < high) high = -low;
    clip = (v > high) ? high : ((v < -high) ? -high : v);
  endfunction

  // One pole at the closed loop's Elmore time constant 1/(beta GBW), which the second pole
  // leaves unchanged. A loop whose second pole sits below its crossover (under about 45
  // degrees of margin) rings, which one pole cannot show, so we warn once.
  logic ringing_reported = 1'b0;
  function automatic real loop_tau_ns(input real beta);
    if (P2_HZ < beta * GBW_HZ && !ringing_reported) begin
      $warning("docara: crossover %0.3g Hz above the second pole at %0.3g Hz", beta * GBW_HZ, P2_HZ);
      ringing_reported = 1'b1;
    end
    loop_tau_ns = 1.0e9 / (TWO_PI * GBW_HZ * beta);
  endfunction

  // solves F0 + F1 v + ota_input(v) = 0 by Newton steps from v
  function automatic real solve_output(input real f0, input real f1, input real v);
    integer step;
    for (step = 0; step < 6; step = step + 1)
      v = v - (f0 + f1 * v + ota_input(v)) / (f1 + ota_slope(v));
    solve_output = v;
  endfunction

  // sampling: node A a side from its charge, C1 at the input, C2 at V_CM, C3 at the output
  task automatic sampling_nodes(input real v);
    v_xp = (q_ap + C11 * inp + C21 * V_CM + C31 * (V_OCM + v / 2.0)) / (C11 + C21 + C31 + CP1);
    v_xn = (q_an + C12 * inn + C22 * V_CM + C32 * (V_OCM - v / 2.0)) / (C12 + C22 + C32 + CP2);
  endtask

  function automatic real sampling_target();
    real sp, sn, f0, f1;
    sp = C11 + C21 + C31 + CP1;
    sn = C12 + C22 + C32 + CP2;
    f0 = (q_ap + C11 * inp + C21 * V_CM + C31 * V_OCM) / sp
       - (q_an + C12 * inn + C22 * V_CM + C32 * V_OCM) / sn;
    f1 = C31 / (2.0 * sp) + C32 / (2.0 * sn);
    sampling_target = clip(solve_output(f0, f1, v_od));
  endfunction

  // evaluation: node A a side and the C1 island from their charges, C2 at the output
  real e_sp, e_sn, e_d, e_r, e_m;
  function automatic void evaluation_terms();
    e_sp = C11 + C21 + CP1;
    e_sn = C12 + C22 + CP2;
    e_d = C11 + C12 + CB1 + CB2 - C11 * C11 / e_sp - C12 * C12 / e_sn;
    e_r = q_island + C11 * (q_ap + C21 * V_OCM) / e_sp + C12 * (q_an + C22 * V_OCM) / e_sn;
    e_m = C11 * C21 / (2.0 * e_sp) - C12 * C22 / (2.0 * e_sn);
  endfunction

  task automatic evaluation_nodes(input real v);
    evaluation_terms();
    v_c1 = (e_r + e_m * v) / e_d;
    v_xp = (q_ap + C11 * v_c1 + C21 * (V_OCM + v / 2.0)) / e_sp;
    v_xn = (q_an + C12 * v_c1 + C22 * (V_OCM - v / 2.0)) / e_sn;
  endtask

  function automatic real evaluation_target();
    real k, f0, f1, gain;
    evaluation_terms();
    k = C11 / e_sp - C12 / e_sn;
    f0 = (q_ap + C21 * V_OCM) / e_sp - (q_an + C22 * V_OCM) / e_sn + k * e_r / e_d;
    f1 = k * e_m / e_d + C21 / (2.0 * e_sp) + C22 / (2.0 * e_sn);
    gain = (C11 + C12) / (C21 + C22);
    evaluation_target = clip(solve_output(f0, f1, v_od) + gain * V_OS_RESIDUAL);
  endfunction

  // power-up: outputs at V_OCM, node A at V_A, in sampling with C3 on node A
  initial begin
    q_ap = (C11 + C21 + C31 + CP1) * V_A - C11 * V_CM - C21 * V_CM - C31 * V_OCM;
    q_an = (C12 + C22 + C32 + CP2) * V_A - C12 * V_CM - C22 * V_CM - C32 * V_OCM;
    ready = 1'b0;
    start_sampling();
    outp = V_OCM;
    outn = V_OCM;
  end

  // end of sampling: C3 leaves node A, the input is held on C1
  task automatic end_sampling();
    sampling_nodes(v_od);
    q_ap = C11 * (v_xp - inp) + C21 * (v_xp - V_CM) + CP1 * v_xp;
    q_an = C12 * (v_xn - inn) + C22 * (v_xn - V_CM) + CP2 * v_xn;
    q_island = C11 * (inp - v_xp) + C12 * (inn - v_xn) + CB1 * inp + CB2 * inn;
    phase = HOLD;
  endtask

  task automatic start_evaluation();
    tau_ns = loop_tau_ns((C21 + C22) / (C11 + C12 + C21 + C22 + CP1 + CP2));
    target = evaluation_target();
    phase = EVALUATION;
  endtask

  // end of evaluation: C3 takes V_A - output and joins node A again
  task automatic end_evaluation();
    evaluation_nodes(v_od);
    q_ap = C11 * (v_xp - v_c1) + C21 * (v_xp - V_OCM - v_od / 2.0) + CP1 * v_xp
         + C31 * (V_A - V_OCM - v_od / 2.0);
    q_an = C12 * (v_xn - v_c1) + C22 * (v_xn - V_OCM + v_od / 2.0) + CP2 * v_xn
         + C32 * (V_A - V_OCM + v_od / 2.0);
    phase = HOLD;
  endtask

  task automatic start_sampling();
    tau_ns = loop_tau_ns((C31 + C32) / (C11 + C12 + C21 + C22 + C31 + C32 + CP1 + CP2));
    phase = SAMPLING;
  endtask

  // clk edges; an edge out of x or z is no edge, and a fall that ends no evaluation
  // (out of x at power-up) leaves the stage in sampling
  always @(clk) begin
    if (clk === 1'b1 && clk_seen_low && phase == SAMPLING) begin
      cycles = cycles + 1;
      if (cycles >= STARTUP_CYCLES) ready = 1'b1;
      #(T_SAMPLE_NS) end_sampling();
      #(T_EVAL_NS - T_SAMPLE_NS) start_evaluation();
    end else if (clk === 1'b0) begin
      clk_seen_low = 1'b1;
      if (phase == EVALUATION) begin
        #(T_HOLD_NS) end_evaluation();
        #(T_TRACK_NS - T_HOLD_NS) start_sampling();
      end
    end
  end

  // slew, then one pole, towards the phase's target
  always #(STEP_NS) begin : settle
    real step_v, limit;

    // a clk held at 0 from time 0 gives no event, yet its first rise is an edge
    if (clk === 1'b0) clk_seen_low = 1'b1;
    if (phase == SAMPLING) target = sampling_target();
    if (phase != HOLD) begin
      step_v = (target - v_od) * (1.0 - $exp(-STEP_NS / tau_ns));
      limit = SLEW_V_PER_NS * STEP_NS;
      if (step_v > limit) step_v = limit;
      if (step_v < -limit) step_v = -limit;
      v_od = v_od + step_v;
    end
    outp = V_OCM + v_od / 2.0;
    outn = V_OCM - v_od / 2.0;
  end

endmodule
