// Self-checking testbench of the Docara model, one instance per configuration.

`timescale 1ns / 1ps

module docara_tb;

  // stage
  localparam real C1 = 1.0e-12;
  localparam real C2 = 0.25e-12;
  localparam real C3 = 1.0e-12;
  localparam real C1_HIGH = 1.01e-12;
  localparam real C1_LOW = 0.99e-12;
  localparam real GAIN = C1 / C2;
  localparam real V_CM = 0.9;
  localparam real V_OCM = 0.9;
  localparam real V_OCM_LOW = 0.8;
  localparam real OUT_HIGH = 1.55;
  localparam real OUT_LOW = 0.25;
  localparam real T_EVAL_NS = 2.9;

  // configurations
  localparam real A0_IDEAL = 1.0e9;
  localparam real A0_FINITE = 1.0e3;
  localparam real SLEW_SLOW = 0.02;
  localparam real SLEW_FAST = 10.0;
  localparam integer STARTUP = 5;
  localparam real STEP = 0.25;

  // stimulus levels (differential) and the cycles they start in
  localparam real LEVEL = 0.1;
  localparam real LEVEL_LATE = -0.05;
  localparam real CM_SHIFT = 0.1;
  localparam real OVERDRIVE = 1.0;
  localparam integer NEGATIVE = 8;

  // The common-mode step waits for node A, whose own common mode settles from power-up by
  // only (C1 + C2) / (C1 + C2 + C3) = 0.56 a cycle and shows in vod with mismatch and A0.
  localparam integer CM_STEP = 14;
  localparam integer CM_HELD = 24;

  localparam integer JUMP = 16;
  localparam integer LATE = 24;
  localparam integer CYCLES = 28;

  // tolerances
  localparam real TOL_LEVEL = 1.0e-6;
  localparam real TOL_RELATIVE = 0.1;
  localparam real TOL_SETTLED = 1.0e-3;
  localparam real TOL_SLEW = 0.05;
  localparam real TOL_RAIL = 1.0e-9;

  // clocks
  logic clk = 1'b0;
  logic clk_from_x = 1'bx;

  initial begin
    #50;
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  // the same clk, but x for its first 10 ns
  initial begin
    #10 clk_from_x = clk;
    forever @(clk) clk_from_x = clk;
  end

  function automatic real rise_at(input integer cycle);
    return 50.0 + 100.0 * cycle;
  endfunction

  function automatic real fall_at(input integer cycle);
    return 100.0 + 100.0 * cycle;
  endfunction

  task automatic wait_until(input real t);
    #(t - $realtime);
  endtask

  function automatic real magnitude(input real v);
    return (v < 0.0) ? -v : v;
  endfunction

  function automatic real larger(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // stimulus
  real in_p, in_n;
  real cm_p, cm_n;
  real over_p, over_n;

  task automatic differential(output real p, output real n, input real vid, input real vic);
    p = vic + vid / 2.0;
    n = vic - vid / 2.0;
  endtask

  // Every change falls while clk is low except the last one, which comes 20 ns after a
  // rising edge to show which edge takes the input.
  initial begin
    differential(in_p, in_n, LEVEL, V_CM);
    differential(cm_p, cm_n, LEVEL, V_CM);
    differential(over_p, over_n, OVERDRIVE, V_CM);

    wait_until(fall_at(NEGATIVE - 1) + 25.0);
    differential(in_p, in_n, -LEVEL, V_CM);
    differential(over_p, over_n, -OVERDRIVE, V_CM);

    wait_until(fall_at(CM_STEP - 1) + 25.0);
    differential(cm_p, cm_n, LEVEL, V_CM + CM_SHIFT);

    wait_until(fall_at(JUMP - 1) + 25.0);
    differential(in_p, in_n, LEVEL, V_CM);
    differential(over_p, over_n, LEVEL, V_CM);

    wait_until(rise_at(LATE) + 20.0);
    differential(in_p, in_n, LEVEL_LATE, V_CM);
  end

  // instances
  `define DOCARA_COMMON .C21(C2), .C22(C2), .C31(C3), .C32(C3), .CP1(0.0), .CP2(0.0), \
      .K2(0.0), .K3(0.0), .V_OS(0.0), .V_OS_RESIDUAL(0.0), .V_CM(V_CM), \
      .OUT_HIGH(OUT_HIGH), .OUT_LOW(OUT_LOW), .T_EVAL_NS(T_EVAL_NS), \
      .STARTUP_CYCLES(STARTUP), .STEP_NS(STEP)

  real ideal_p, ideal_n;
  logic ideal_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_IDEAL), .V_OCM(V_OCM)) ideal (
      .clk(clk), .inp(in_p), .inn(in_n), .outp(ideal_p), .outn(ideal_n), .ready(ideal_ready));

  real from_x_p, from_x_n;
  logic from_x_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_IDEAL), .V_OCM(V_OCM)) from_x (
      .clk(clk_from_x), .inp(in_p), .inn(in_n), .outp(from_x_p), .outn(from_x_n),
      .ready(from_x_ready));

  real ocm_low_p, ocm_low_n;
  logic ocm_low_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_IDEAL), .V_OCM(V_OCM_LOW)) ocm_low (
      .clk(clk), .inp(in_p), .inn(in_n), .outp(ocm_low_p), .outn(ocm_low_n),
      .ready(ocm_low_ready));

  real finite_p, finite_n;
  logic finite_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_FINITE), .V_OCM(V_OCM)) finite (
      .clk(clk), .inp(in_p), .inn(in_n), .outp(finite_p), .outn(finite_n),
      .ready(finite_ready));

  real slow_p, slow_n;
  logic slow_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_IDEAL), .V_OCM(V_OCM),
           .SLEW_V_PER_NS(SLEW_SLOW)) slow (
      .clk(clk), .inp(in_p), .inn(in_n), .outp(slow_p), .outn(slow_n), .ready(slow_ready));

  real fast_p, fast_n;
  logic fast_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_IDEAL), .V_OCM(V_OCM),
           .SLEW_V_PER_NS(SLEW_FAST)) fast (
      .clk(clk), .inp(in_p), .inn(in_n), .outp(fast_p), .outn(fast_n), .ready(fast_ready));

  real mismatch_ideal_p, mismatch_ideal_n;
  logic mismatch_ideal_ready;
  docara #(`DOCARA_COMMON, .C11(C1_HIGH), .C12(C1_LOW), .A0(A0_IDEAL), .V_OCM(V_OCM))
      mismatch_ideal (
      .clk(clk), .inp(cm_p), .inn(cm_n), .outp(mismatch_ideal_p), .outn(mismatch_ideal_n),
      .ready(mismatch_ideal_ready));

  real mismatch_finite_p, mismatch_finite_n;
  logic mismatch_finite_ready;
  docara #(`DOCARA_COMMON, .C11(C1_HIGH), .C12(C1_LOW), .A0(A0_FINITE), .V_OCM(V_OCM))
      mismatch_finite (
      .clk(clk), .inp(cm_p), .inn(cm_n), .outp(mismatch_finite_p), .outn(mismatch_finite_n),
      .ready(mismatch_finite_ready));

  real matched_finite_p, matched_finite_n;
  logic matched_finite_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_FINITE), .V_OCM(V_OCM)) matched_finite (
      .clk(clk), .inp(cm_p), .inn(cm_n), .outp(matched_finite_p), .outn(matched_finite_n),
      .ready(matched_finite_ready));

  real clip_p, clip_n;
  logic clip_ready;
  docara #(`DOCARA_COMMON, .C11(C1), .C12(C1), .A0(A0_IDEAL), .V_OCM(V_OCM)) clip (
      .clk(clk), .inp(over_p), .inn(over_n), .outp(clip_p), .outn(clip_n), .ready(clip_ready));

  `undef DOCARA_COMMON

  // converter samples at every falling edge
  real ideal_vod[CYCLES];
  real ocm_low_vod[CYCLES];
  real finite_vod[CYCLES];
  real slow_vod[CYCLES];
  real fast_vod[CYCLES];
  real mismatch_ideal_vod[CYCLES];
  real mismatch_finite_vod[CYCLES];
  real matched_finite_vod[CYCLES];
  real clip_p_at[CYCLES];
  real clip_n_at[CYCLES];
  integer fall = 0;

  always @(negedge clk) begin
    if (fall < CYCLES) begin
      ideal_vod[fall] = ideal_p - ideal_n;
      ocm_low_vod[fall] = ocm_low_p - ocm_low_n;
      finite_vod[fall] = finite_p - finite_n;
      slow_vod[fall] = slow_p - slow_n;
      fast_vod[fall] = fast_p - fast_n;
      mismatch_ideal_vod[fall] = mismatch_ideal_p - mismatch_ideal_n;
      mismatch_finite_vod[fall] = mismatch_finite_p - mismatch_finite_n;
      matched_finite_vod[fall] = matched_finite_p - matched_finite_n;
      clip_p_at[fall] = clip_p;
      clip_n_at[fall] = clip_n;
    end
    fall = fall + 1;
  end

  // ready just after every rising edge
  logic ready_before_first;
  logic from_x_ready_before_first;
  logic ready_after[CYCLES];
  logic from_x_ready_after[CYCLES];
  integer rise = 0;

  initial begin
    wait_until(rise_at(0) - 1.0);
    ready_before_first = ideal_ready;
    from_x_ready_before_first = from_x_ready;
  end

  always @(posedge clk) begin : ready_capture
    integer index;
    index = rise;
    rise = rise + 1;
    #0.1;
    if (index < CYCLES) begin
      ready_after[index] = ideal_ready;
      from_x_ready_after[index] = from_x_ready;
    end
  end

  // Fine monitors run half a step off the model's own grid to avoid racing its updates,
  // and start after the first step, before which the outputs are still 0.0.
  real worst_cm = 0.0;
  real worst_cm_low = 0.0;
  real clip_highest = -1.0e9;
  real clip_lowest = 1.0e9;

  initial begin
    #(4.5 * STEP);
    forever begin
      worst_cm = larger(worst_cm, magnitude((ideal_p + ideal_n) / 2.0 - V_OCM));
      worst_cm_low = larger(worst_cm_low, magnitude((ocm_low_p + ocm_low_n) / 2.0 - V_OCM_LOW));
      clip_highest = larger(clip_highest, larger(clip_p, clip_n));
      clip_lowest = smaller(clip_lowest, smaller(clip_p, clip_n));
      #(STEP);
    end
  end

  // the jump cycle inside hold and evaluation
  real ideal_hold_vod, slow_hold_vod, fast_hold_vod;
  real slow_vod_10, slow_vod_20, fast_vod_40;

  initial begin
    wait_until(rise_at(JUMP) + 1.5);
    ideal_hold_vod = ideal_p - ideal_n;
    slow_hold_vod = slow_p - slow_n;
    fast_hold_vod = fast_p - fast_n;
    wait_until(rise_at(JUMP) + T_EVAL_NS + 10.0);
    slow_vod_10 = slow_p - slow_n;
    wait_until(rise_at(JUMP) + T_EVAL_NS + 20.0);
    slow_vod_20 = slow_p - slow_n;
    wait_until(rise_at(JUMP) + T_EVAL_NS + 40.0);
    fast_vod_40 = fast_p - fast_n;
  end

  function automatic real limit(input real v);
    real swing;
    swing = 2.0 * smaller(OUT_HIGH - V_OCM, V_OCM - OUT_LOW);
    return (v > swing) ? swing : ((v < -swing) ? -swing : v);
  endfunction

  // One clk cycle of an ideal-OTA stage in differential charges (node A, sampling side).
  // Node A stays a virtual ground until the output clips, and then it takes the rest of
  // the charge. The sampling output clips as well, so after an overdrive the stage is back
  // only at the third falling edge.
  task automatic ideal_cycle(inout real charge, input real vid, output real vod);
    real v, node, charge_eval;
    v = limit(-(charge + C1 * vid) / C3);
    node = (charge + C1 * vid + C3 * v) / (C1 + C2 + C3);
    charge_eval = (C1 + C2) * node - C1 * vid;
    vod = limit(-charge_eval / C2);
    node = (charge_eval + C2 * vod) / (C1 + C2);
    charge = (C1 + C2) * node - (C2 + C3) * vod;
  endtask

  // results
  integer checks = 0;
  integer passed = 0;
  integer misses = 0;
  integer failed = 0;

  // no check is a listed miss at present
  function automatic bit expected_miss(input string name);
    return 1'b0;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks = checks + 1;
    if (expected_miss(name)) begin
      if (ok) begin
        failed = failed + 1;
        $display("FAIL %s: %s (listed as an expected miss, but it passed)", name, detail);
      end else begin
        misses = misses + 1;
        $display("FAIL %s: %s (expected miss)", name, detail);
      end
    end else if (ok) begin
      passed = passed + 1;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_level(input string name, input real measured, input real expected,
                             input real tolerance, input string where);
    check(name, magnitude(measured - expected) <= tolerance,
          $sformatf("%+.9f V %s, expected %+.9f V +- %.3g V", measured, where, expected,
                    tolerance));
  endtask

  initial begin
    real worst, expected, measured, first_error, vod1, vod2, inverse_beta, sp, sn, step_v;
    real charge, vod_charge;
    integer cycle, first_ready, first_ready_from_x;

    wait_until(fall_at(CYCLES - 1) + 10.0);

    // ideal gain, both signs
    worst = 0.0;
    for (cycle = 3; cycle < NEGATIVE; cycle = cycle + 1)
      worst = larger(worst, magnitude(ideal_vod[cycle] - GAIN * LEVEL));
    check("ideal_positive", worst <= TOL_LEVEL,
          $sformatf("+%.3f V in gives %+.9f V at the falling edge at %.0f ns, worst error %.3g V over edges 3 to %0d, tolerance %.3g V",
                    LEVEL, ideal_vod[NEGATIVE - 1], fall_at(NEGATIVE - 1), worst, NEGATIVE - 1,
                    TOL_LEVEL));
    worst = 0.0;
    for (cycle = NEGATIVE + 3; cycle < JUMP; cycle = cycle + 1)
      worst = larger(worst, magnitude(ideal_vod[cycle] + GAIN * LEVEL));
    check("ideal_negative", worst <= TOL_LEVEL,
          $sformatf("-%.3f V in gives %+.9f V at the falling edge at %.0f ns, worst error %.3g V over edges %0d to %0d, tolerance %.3g V",
                    LEVEL, ideal_vod[JUMP - 1], fall_at(JUMP - 1), worst, NEGATIVE + 3, JUMP - 1,
                    TOL_LEVEL));

    // which edge takes the input
    check_level("edge_low_change", ideal_vod[JUMP], GAIN * LEVEL, TOL_LEVEL,
                $sformatf("at the falling edge at %.0f ns after a change at %.0f ns (clk low), taken at the rising edge at %.0f ns",
                          fall_at(JUMP), fall_at(JUMP - 1) + 25.0, rise_at(JUMP)));
    check_level("edge_high_change_first_fall", ideal_vod[LATE], GAIN * LEVEL, TOL_LEVEL,
                $sformatf("(old level) at the first falling edge at %.0f ns after a change at %.0f ns (clk high, 20 ns after the rising edge at %.0f ns)",
                          fall_at(LATE), rise_at(LATE) + 20.0, rise_at(LATE)));
    check_level("edge_high_change_second_fall", ideal_vod[LATE + 1], GAIN * LEVEL_LATE,
                TOL_LEVEL,
                $sformatf("(new level) at the second falling edge at %.0f ns, taken at the rising edge at %.0f ns",
                          fall_at(LATE + 1), rise_at(LATE + 1)));

    // sampling phase output
    expected = ((C2 + C3) * ideal_vod[JUMP - 1] - C1 * LEVEL) / C3;
    check_level("sampling_output", ideal_hold_vod, expected, TOL_LEVEL,
                $sformatf("at %.1f ns (hold before evaluation), from ((C2 + C3) vod2_prev - C1 vid) / C3",
                          rise_at(JUMP) + 1.5));

    // output common mode
    check("ocm", worst_cm <= TOL_LEVEL,
          $sformatf("worst |(outp + outn)/2 - %.3f V| = %.3g V over the run, tolerance %.3g V",
                    V_OCM, worst_cm, TOL_LEVEL));
    check("ocm_low", worst_cm_low <= TOL_LEVEL,
          $sformatf("V_OCM = %.3f V: worst common-mode error %.3g V over the run, tolerance %.3g V",
                    V_OCM_LOW, worst_cm_low, TOL_LEVEL));
    check_level("ocm_low_gain", ocm_low_vod[NEGATIVE - 1], GAIN * LEVEL, TOL_LEVEL,
                $sformatf("with V_OCM = %.3f V at the falling edge at %.0f ns", V_OCM_LOW,
                          fall_at(NEGATIVE - 1)));

    // finite gain
    inverse_beta = (C1 + C2) / C2;
    vod1 = ((C2 + C3) * finite_vod[JUMP - 1] - C1 * LEVEL) / C3;
    vod2 = finite_vod[JUMP + 4];
    expected = inverse_beta * (vod2 - vod1) / A0_FINITE;
    measured = finite_vod[JUMP + 4] - finite_vod[JUMP];
    check("finite_first_sample", magnitude(measured - expected) <= TOL_RELATIVE * magnitude(expected),
          $sformatf("A0 = %.0f: held (%.0f ns) minus first sample (%.0f ns) = %+.6e V, expected (1/beta)(vod2 - vod1)/A0 = %+.6e V (vod1 = %+.6f V, vod2 = %+.6f V) +- 10 %%",
                    A0_FINITE, fall_at(JUMP + 4), fall_at(JUMP), measured, expected, vod1, vod2));
    first_error = measured;
    measured = finite_vod[JUMP + 4] - GAIN * LEVEL;
    expected = -inverse_beta * GAIN * LEVEL / (A0_FINITE * (A0_FINITE + 1.0));
    check("finite_held",
          magnitude(measured - expected) <= TOL_RELATIVE * magnitude(expected)
          && magnitude(measured) <= 0.01 * magnitude(first_error),
          $sformatf("A0 = %.0f: held error %+.4e V at %.0f ns, expected -(1/beta) 4 vid / (A0 (A0 + 1)) = %+.4e V +- 10 %%, and below 1 %% of the first-sample error",
                    A0_FINITE, measured, fall_at(JUMP + 4), expected));

    // Capacitor mismatch. With the C1 bottom plates joined in evaluation the input common
    // mode stays on the island, so an ideal OTA gives 2 C11 C12 / ((C11 + C12) C2) vid
    // and no common-mode term at all. A finite A0 lets the sampling output, which does
    // move with the common mode, leak in as (1/beta) dvod1 / A0 on the first sample only.
    expected = 2.0 * C1_HIGH * C1_LOW / ((C1_HIGH + C1_LOW) * C2) * LEVEL;
    check_level("mismatch_gain", mismatch_ideal_vod[CM_STEP - 1], expected, TOL_LEVEL,
                $sformatf("with C11 = %.2f pF, C12 = %.2f pF and an ideal OTA at %.0f ns", C1_HIGH * 1e12,
                          C1_LOW * 1e12, fall_at(CM_STEP - 1)));
    measured = larger(magnitude(mismatch_ideal_vod[CM_STEP] - mismatch_ideal_vod[CM_STEP - 1]),
                      magnitude(mismatch_ideal_vod[CM_HELD] - mismatch_ideal_vod[CM_STEP - 1]));
    check("mismatch_ideal_cm", measured <= TOL_LEVEL,
          $sformatf("ideal OTA: input common mode +%.3f V at %.0f ns moves vod by %.3g V (first and held sample), expected 0 +- %.3g V",
                    CM_SHIFT, fall_at(CM_STEP - 1) + 25.0, measured, TOL_LEVEL));

    sp = C1_HIGH + C2 + C3;
    sn = C1_LOW + C2 + C3;
    step_v = -CM_SHIFT * (C1_HIGH / sp - C1_LOW / sn) / (C3 / (2.0 * sp) + C3 / (2.0 * sn));
    expected = (0.5 * (C1_HIGH + C1_LOW) + C2) / C2 * step_v / A0_FINITE;
    measured = mismatch_finite_vod[CM_STEP] - mismatch_finite_vod[CM_STEP - 1];
    check("mismatch_finite_cm_first", magnitude(measured - expected) <= TOL_RELATIVE * magnitude(expected),
          $sformatf("A0 = %.0f: first sample after +%.3f V of input common mode moves by %+.4e V, expected %+.4e V (dvod1 = %+.4e V) +- 10 %%",
                    A0_FINITE, CM_SHIFT, measured, expected, step_v));
    measured = mismatch_finite_vod[CM_HELD] - mismatch_finite_vod[CM_STEP - 1];
    check("mismatch_finite_cm_held", magnitude(measured) <= TOL_LEVEL,
          $sformatf("A0 = %.0f: held sample %0d cycles on moves by %+.3e V, expected 0 +- %.3g V",
                    A0_FINITE, CM_HELD - CM_STEP, measured, TOL_LEVEL));
    measured = larger(magnitude(matched_finite_vod[CM_STEP] - matched_finite_vod[CM_STEP - 1]),
                      magnitude(matched_finite_vod[CM_HELD] - matched_finite_vod[CM_STEP - 1]));
    check("matched_finite_cm", measured <= TOL_LEVEL,
          $sformatf("A0 = %.0f, matched C1: the common-mode step moves vod by %.3g V (first and held sample), expected 0 +- %.3g V",
                    A0_FINITE, measured, TOL_LEVEL));

    // slew, on the 1 V evaluation step of the jump cycle
    expected = slow_hold_vod + SLEW_SLOW * 20.0;
    check("slew_slow_moving",
          slow_vod_20 > slow_hold_vod + 0.1 && slow_vod_20 < GAIN * LEVEL - 0.1,
          $sformatf("SLEW = %.3f V/ns: %+.6f V 20 ns into evaluation, between start %+.6f V and target %+.6f V (slew line %+.6f V)",
                    SLEW_SLOW, slow_vod_20, slow_hold_vod, GAIN * LEVEL, expected));
    measured = (slow_vod_20 - slow_vod_10) / 10.0;
    check("slew_slow_rate", magnitude(measured - SLEW_SLOW) <= TOL_SLEW * SLEW_SLOW,
          $sformatf("%.5f V/ns between 10 and 20 ns into evaluation, expected %.5f V/ns +- 5 %%",
                    measured, SLEW_SLOW));
    check("slew_slow_late",
          magnitude(slow_vod[JUMP] - GAIN * LEVEL) > TOL_SETTLED
          && magnitude(slow_vod[JUMP + 1] - GAIN * LEVEL) <= TOL_LEVEL,
          $sformatf("%+.6f V at the falling edge at %.0f ns (not there, off by more than %.3g V), %+.9f V at %.0f ns (there within %.3g V)",
                    slow_vod[JUMP], fall_at(JUMP), TOL_SETTLED, slow_vod[JUMP + 1],
                    fall_at(JUMP + 1), TOL_LEVEL));
    check("slew_fast_settled", magnitude(fast_vod_40 - GAIN * LEVEL) <= TOL_SETTLED,
          $sformatf("SLEW = %.1f V/ns: %+.9f V 40 ns into evaluation (error %.3g V), step from %+.6f V, target %+.6f V +- %.3g V (0.1 %% of 1 V)",
                    SLEW_FAST, fast_vod_40, fast_vod_40 - GAIN * LEVEL, fast_hold_vod, GAIN * LEVEL,
                    TOL_SETTLED));

    // clipping
    check("clip_bounds", clip_highest <= OUT_HIGH + TOL_RAIL && clip_lowest >= OUT_LOW - TOL_RAIL,
          $sformatf("+-%.1f V in: outputs between %.9f V and %.9f V over the run, limits %.3f V and %.3f V",
                    OVERDRIVE, clip_lowest, clip_highest, OUT_LOW, OUT_HIGH));
    check("clip_rails",
          magnitude(clip_p_at[NEGATIVE - 1] - OUT_HIGH) <= TOL_LEVEL
          && magnitude(clip_n_at[NEGATIVE - 1] - OUT_LOW) <= TOL_LEVEL
          && magnitude(clip_p_at[JUMP - 1] - OUT_LOW) <= TOL_LEVEL
          && magnitude(clip_n_at[JUMP - 1] - OUT_HIGH) <= TOL_LEVEL,
          $sformatf("+%.1f V: outp %.6f V, outn %.6f V; -%.1f V: outp %.6f V, outn %.6f V; rails within %.3g V",
                    OVERDRIVE, clip_p_at[NEGATIVE - 1], clip_n_at[NEGATIVE - 1], OVERDRIVE,
                    clip_p_at[JUMP - 1], clip_n_at[JUMP - 1], TOL_LEVEL));
    charge = 0.0;
    worst = 0.0;
    for (cycle = 2; cycle < JUMP + 3; cycle = cycle + 1) begin
      ideal_cycle(charge, (cycle < NEGATIVE) ? OVERDRIVE : ((cycle < JUMP) ? -OVERDRIVE : LEVEL),
                  vod_charge);
      if (cycle >= NEGATIVE)
        worst = larger(worst, magnitude(clip_p_at[cycle] - clip_n_at[cycle] - vod_charge));
    end
    check("clip_charge", worst <= TOL_LEVEL,
          $sformatf("falling edges %0d to %0d, through both overdrives and back: worst error %.3g V against the clipped charge equations, tolerance %.3g V",
                    NEGATIVE, JUMP + 2, worst, TOL_LEVEL));
    check("clip_recovery",
          magnitude(clip_p_at[JUMP + 1] - clip_n_at[JUMP + 1] - GAIN * LEVEL) > 0.1
          && magnitude(clip_p_at[JUMP + 2] - clip_n_at[JUMP + 2] - GAIN * LEVEL) <= TOL_LEVEL,
          $sformatf("after -%.1f V: %+.6f V, %+.6f V, %+.9f V at %.0f, %.0f and %.0f ns, back to %+.3f V +- %.3g V only at the third",
                    OVERDRIVE, clip_p_at[JUMP] - clip_n_at[JUMP],
                    clip_p_at[JUMP + 1] - clip_n_at[JUMP + 1],
                    clip_p_at[JUMP + 2] - clip_n_at[JUMP + 2], fall_at(JUMP), fall_at(JUMP + 1),
                    fall_at(JUMP + 2), GAIN * LEVEL, TOL_LEVEL));

    // ready after STARTUP rising edges
    first_ready = -1;
    first_ready_from_x = -1;
    for (cycle = CYCLES - 1; cycle >= 0; cycle = cycle - 1) begin
      if (ready_after[cycle] === 1'b1) first_ready = cycle;
      if (from_x_ready_after[cycle] === 1'b1) first_ready_from_x = cycle;
    end
    check("ready_startup",
          ready_before_first === 1'b0 && first_ready == STARTUP - 1
          && ready_after[CYCLES - 1] === 1'b1,
          $sformatf("clk 0 from time 0: ready %b before the first rising edge, first 1 after rising edge %0d (%.0f ns), expected edge %0d (%.0f ns)",
                    ready_before_first, first_ready + 1, rise_at(first_ready), STARTUP,
                    rise_at(STARTUP - 1)));
    check("ready_startup_from_x",
          from_x_ready_before_first === 1'b0 && first_ready_from_x == STARTUP - 1
          && from_x_ready_after[CYCLES - 1] === 1'b1,
          $sformatf("clk x until 10 ns, then 0: ready %b before the first rising edge, first 1 after rising edge %0d (%.0f ns), expected edge %0d (%.0f ns)",
                    from_x_ready_before_first, first_ready_from_x + 1, rise_at(first_ready_from_x),
                    STARTUP, rise_at(STARTUP - 1)));

    // summary
    if (failed > 0)
      $fatal(1, "SUMMARY: FAIL, %0d checks, %0d passed, %0d expected misses, %0d failed",
             checks, passed, misses, failed);
    $display("SUMMARY: PASS, %0d checks, %0d passed, %0d expected misses, %0d failed", checks,
             passed, misses, failed);
    $finish;
  end

endmodule
