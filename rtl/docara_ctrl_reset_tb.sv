// Reset test: inputs start unknown or at 0, and no output may be unknown once rst_n is asserted.

`timescale 1ns / 1ps

module docara_ctrl_reset_tb;

  localparam real HALF = 50.0;

  // One logic starts from x on every input, the other from 0. A declared 0 on
  // rst_n gives no edge to the flops, so its rst_n falls at 0.5 ns instead.
  logic clk_x = 1'bx, rst_n_x = 1'bx, gain1_x = 1'bx, gain0_x = 1'bx;
  logic clk_0 = 1'b0, rst_n_0 = 1'bx, gain1_0 = 1'b0, gain0_0 = 1'b0;
  logic [6:0] out_x, out_0;

  docara_ctrl from_x (
      .clk(clk_x), .rst_n(rst_n_x), .gain1(gain1_x), .gain0(gain0_x),
      .en4(out_x[6]), .en4b(out_x[5]), .en8(out_x[4]), .en8b(out_x[3]),
      .comp8(out_x[2]), .comp8b(out_x[1]), .ready(out_x[0]));

  docara_ctrl from_0 (
      .clk(clk_0), .rst_n(rst_n_0), .gain1(gain1_0), .gain0(gain0_0),
      .en4(out_0[6]), .en4b(out_0[5]), .en8(out_0[4]), .en8b(out_0[3]),
      .comp8(out_0[2]), .comp8b(out_0[1]), .ready(out_0[0]));

  int unknowns = 0;
  int checks = 0;
  bit watch_x = 0;
  bit watch_0 = 0;

  initial begin
    #0.5 rst_n_0 = 1'b0;
    watch_0 = 1;
  end

  // every output, every nanosecond, from the assertion of reset on
  always #1 begin
    if (watch_x) begin
      checks++;
      if ((^out_x) === 1'bx) begin
        unknowns++;
        if (unknowns < 10) $display("UNKNOWN at %0t: outputs %b (inputs from x)", $time, out_x);
      end
    end
    if (watch_0) checks++;
    if (watch_0 && (^out_0) === 1'bx) begin
      unknowns++;
      if (unknowns < 10) $display("UNKNOWN at %0t: outputs %b (inputs from 0)", $time, out_0);
    end
  end

  // clk_0 runs from the start; clk_x stays x until reset is asserted
  always #(HALF) clk_0 = !clk_0;

  initial begin
    #(4 * HALF + 0.5);
    rst_n_x = 1'b0;
    watch_x = 1;
    #(2 * HALF);
    clk_x = 1'b1;
    forever #(HALF) clk_x = !clk_x;
  end

  // codes stay x through part of the reset, then the release on a falling edge
  initial begin
    #(10 * HALF);
    gain1_x = 1'b1;
    #(4 * HALF);
    gain0_x = 1'b0;
    @(negedge clk_x);
    #1 rst_n_x = 1'b1;
    repeat (120) @(negedge clk_x);
    #(HALF / 2) {gain1_x, gain0_x} = 2'b01;
    repeat (20) @(negedge clk_x);
    rst_n_x = 1'b0;
    #(3 * HALF) rst_n_x = 1'b1;
  end

  initial begin
    #(7 * HALF);
    @(negedge clk_0);
    rst_n_0 = 1'b1;
    repeat (110) @(negedge clk_0);
    #(HALF / 2) {gain1_0, gain0_0} = 2'b10;
  end

  initial begin
    #(300 * 2 * HALF);
    if (out_x[0] !== 1'b1 || out_0[0] !== 1'b1) begin
      unknowns++;
      $display("UNKNOWN: ready never rose (%b %b)", out_x[0], out_0[0]);
    end
    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
