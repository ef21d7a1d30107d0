// Reset testbench: clk and inputs start unknown, and no output may ever be unknown.

`timescale 1ns / 1ps

module docara_reset_tb;

  localparam integer STARTUP = 100;
  localparam real STEP = 0.25;
  localparam real V_CM = 0.9;
  localparam real V_OCM = 0.9;
  localparam real GAIN = 4.0;
  localparam real LEVEL = 0.15;
  localparam real T_CLOCK = 130.0;
  localparam real T_CHECK = 0.1;
  localparam real TOL_OUT = 1.0e-4;

  logic clk = 1'bx;
  real inp, inn;
  real outp, outn;
  logic ready;

  docara #(.STARTUP_CYCLES(STARTUP), .STEP_NS(STEP), .V_CM(V_CM), .V_OCM(V_OCM)) dut (
      .clk(clk), .inp(inp), .inn(inn), .outp(outp), .outn(outn), .ready(ready));

  // clk x and inputs never assigned until T_CLOCK, then the usual 10 MHz clk
  initial begin
    #(T_CLOCK);
    inp = V_CM + LEVEL / 2.0;
    inn = V_CM - LEVEL / 2.0;
    clk = 1'b0;
    #(150.0 - T_CLOCK);
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  function automatic bit finite(input real v);
    return v == v && v < 1.0e30 && v > -1.0e30;
  endfunction

  task automatic check_known(input string where);
    if ($isunknown(ready))
      $fatal(1, "FAIL %s at %.3f ns: ready is %b", where, $realtime, ready);
    if (!finite(outp) || !finite(outn))
      $fatal(1, "FAIL %s at %.3f ns: outp %g V, outn %g V", where, $realtime, outp, outn);
  endtask

  // every clk edge, every ready change, and a fine grid off the model's own step
  always @(clk) check_known("clk edge");
  always @(ready) check_known("ready change");

  initial begin
    #(T_CHECK / 2.0);
    forever begin
      check_known("time step");
      #(T_CHECK);
    end
  end

  // ready and the held output after STARTUP rising edges
  initial begin
    integer edges;
    real expected_p, expected_n;
    edges = 0;
    while (edges < STARTUP) begin
      @(posedge clk);
      if (clk === 1'b1) edges = edges + 1;
      if (edges < STARTUP) begin
        #1;
        if (ready !== 1'b0)
          $fatal(1, "FAIL ready is %b after %0d rising edges, before %0d", ready, edges, STARTUP);
      end
    end
    #1;
    if (ready !== 1'b1)
      $fatal(1, "FAIL ready is %b after %0d rising edges", ready, STARTUP);
    @(negedge clk);
    expected_p = V_OCM + GAIN * LEVEL / 2.0;
    expected_n = V_OCM - GAIN * LEVEL / 2.0;
    if (outp - expected_p > TOL_OUT || expected_p - outp > TOL_OUT
        || outn - expected_n > TOL_OUT || expected_n - outn > TOL_OUT)
      $fatal(1, "FAIL at %.0f ns: outp %.6f V, outn %.6f V, expected %.6f V and %.6f V +- %.3g V",
             $realtime, outp, outn, expected_p, expected_n, TOL_OUT);
    $display("PASS reset: no unknown output from 0 to %.0f ns, ready after %0d rising edges, outp %.6f V, outn %.6f V (expected %.6f V and %.6f V +- %.3g V)",
             $realtime, STARTUP, outp, outn, expected_p, expected_n, TOL_OUT);
    $finish;
  end

endmodule
