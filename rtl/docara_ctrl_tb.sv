// Self-checking testbench of docara_ctrl against a cycle reference model.

`timescale 1ns / 1ps

module docara_ctrl_tb;

  localparam int HOLD = 4;
  localparam int STARTUP = 100;
  localparam real HALF = 50.0;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic gain1 = 1'b0;
  logic gain0 = 1'b0;
  logic en4, en4b, en8, en8b, comp8, comp8b, ready;

  docara_ctrl #(.HOLD_CYCLES(HOLD), .STARTUP_CYCLES(STARTUP)) dut (
      .clk(clk), .rst_n(rst_n), .gain1(gain1), .gain0(gain0),
      .en4(en4), .en4b(en4b), .en8(en8), .en8b(en8b),
      .comp8(comp8), .comp8b(comp8b), .ready(ready));

  // 10 MHz, falling edges at 50, 150, 250 ns
  always #(HALF) clk = !clk;

  int failures = 0;
  int checks = 0;
  int edges = 0;

  // reference model: the gain each code asks for
  function automatic int gain_of(input logic [1:0] code);
    case (code)
      2'b01: return 2;
      2'b10: return 8;
      default: return 4;
    endcase
  endfunction

  // reference model: its state, advanced once a falling edge
  logic [1:0] sampled[$];
  int ref_gain = 4;
  int ref_taken = 4;
  bit ref_waiting = 0;
  int ref_count = STARTUP;
  bit ref_ready = 0;
  int released_edges = 0;

  task automatic reference_reset();
    sampled.delete();
    ref_gain = 4;
    ref_taken = 4;
    ref_waiting = 0;
    ref_count = STARTUP;
    ref_ready = 0;
    released_edges = 0;
  endtask

  // The release of rst_n counts from the third falling edge, since the logic
  // retimes it through two flops.
  task automatic reference_edge(input logic [1:0] code);
    int seen, previous;
    if (!rst_n) return;
    released_edges++;
    if (released_edges < 3) return;
    sampled.push_front(code);
    seen = sampled.size() > 2 ? gain_of(sampled[2]) : 4;
    previous = sampled.size() > 3 ? gain_of(sampled[3]) : 4;
    if (sampled.size() > 8) void'(sampled.pop_back());

    if (ref_count > 0) ref_count--;
    if (ref_waiting) begin
      ref_gain = ref_taken;
      if (ref_count < HOLD) ref_count = HOLD;
      ref_waiting = 0;
    end
    if (seen == previous && seen != ref_gain && sampled.size() > 3) begin
      ref_taken = seen;
      ref_waiting = 1;
    end
    ref_ready = !ref_waiting && ref_count == 0;
  endtask

  // compare after the edge and before the next one
  task automatic compare(input string where);
    int gain;
    gain = en8 ? 8 : (en4 ? 4 : 2);
    checks++;
    if (en4 !== !en4b || en8 !== !en8b || comp8 !== !comp8b || comp8 !== en8
        || (en8 === 1'b1 && en4 !== 1'b1)) begin
      failures++;
      $display("FAIL %s at %0t: enables not complementary or inconsistent (%b%b %b%b %b%b)",
               where, $time, en4, en4b, en8, en8b, comp8, comp8b);
    end
    if ((^{en4, en8, comp8, ready}) === 1'bx || gain != ref_gain || ready !== ref_ready) begin
      failures++;
      $display("FAIL %s at %0t: gain %0d ready %b, reference gain %0d ready %b",
               where, $time, gain, ready, ref_gain, ref_ready);
    end
  endtask

  string phase = "start";

  always @(negedge clk) begin
    edges++;
    reference_edge({gain1, gain0});
    #10 compare(phase);
  end

  // reset asserts at once, whatever the clock
  always @(negedge rst_n) begin
    reference_reset();
    #1 compare({phase, ", reset asserted"});
  end

  // outputs may move only at a falling clk edge or when reset is asserted
  realtime last_fall = -1.0, last_reset = -1.0;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge rst_n) last_reset = $realtime;
  always @(en4 or en4b or en8 or en8b or comp8 or comp8b or ready)
    if ($realtime > 0 && $realtime != last_fall && $realtime != last_reset) begin
      failures++;
      $display("FAIL %s at %0t: an output moved away from a falling edge", phase, $time);
    end

  // stimulus helpers
  task automatic wait_falls(input int count);
    repeat (count) @(negedge clk);
  endtask

  // sets a code a quarter cycle after a falling edge (clk low) or before one (clk high)
  task automatic set_code(input logic [1:0] code, input bit clock_high);
    @(negedge clk);
    if (clock_high) #(HALF + HALF / 2);
    else #(HALF / 2);
    {gain1, gain0} = code;
  endtask

  task automatic release_reset();
    @(negedge clk);
    #1 rst_n = 1'b1;
  endtask

  task automatic assert_reset(input real delay);
    #(delay) rst_n = 1'b0;
    #(3 * HALF) release_reset();
  endtask

  task automatic run_until_ready();
    wait_falls(STARTUP + 10);
    if (ready !== 1'b1) begin
      failures++;
      $display("FAIL %s: ready not high %0d cycles after reset", phase, STARTUP + 10);
    end
  endtask

  // ready must already be low at the edge that moves the setting
  int changes;
  int last_gain;
  logic last_ready;
  always @(negedge clk) begin
    #20;
    if ((en8 ? 8 : (en4 ? 4 : 2)) != last_gain) begin
      changes++;
      if (last_ready !== 1'b0 && rst_n) begin
        failures++;
        $display("FAIL %s at %0t: the setting moved while ready was high", phase, $time);
      end
    end
    last_gain = en8 ? 8 : (en4 ? 4 : 2);
    last_ready = ready;
  end

  // a code moved in steps, with an exact count of setting changes expected
  task automatic stepped(input logic [1:0] first, input logic [1:0] second, input int expected,
                         input int final_gain);
    int start;
    set_code(first, 0);
    wait_falls(HOLD + 8);
    start = changes;
    set_code(second, 0);
    wait_falls(HOLD + 8);
    if (changes - start != expected || ref_gain != final_gain) begin
      failures++;
      $display("FAIL %s: %0d setting changes to gain %0d, expected %0d to gain %0d",
               phase, changes - start, ref_gain, expected, final_gain);
    end
  endtask

  initial begin
    last_gain = 4;
    changes = 0;

    // reset, then start-up count
    phase = "start-up";
    #(3 * HALF) release_reset();
    run_until_ready();

    // every code from every code, set in each clk phase
    for (int high = 0; high < 2; high++)
      for (int from = 0; from < 4; from++)
        for (int to = 0; to < 4; to++) begin
          phase = $sformatf("code %02b to %02b, clk %s", from[1:0], to[1:0], high ? "high" : "low");
          set_code(from[1:0], high);
          wait_falls(HOLD + 8);
          set_code(to[1:0], high);
          wait_falls(HOLD + 8);
          if (ready !== 1'b1 || ref_gain != gain_of(to[1:0])) begin
            failures++;
            $display("FAIL %s: gain %0d ready %b after settling", phase, ref_gain, ready);
          end
        end

    // one bit a falling edge: the middle code is seen once and never applied
    phase = "bit by bit 01 to 00 to 10";
    set_code(2'b01, 0);
    wait_falls(HOLD + 8);
    begin
      int start;
      start = changes;
      set_code(2'b00, 0);
      set_code(2'b10, 0);
      wait_falls(HOLD + 8);
      if (changes - start != 1 || ref_gain != 8) begin
        failures++;
        $display("FAIL %s: %0d setting changes, expected one to gain eight", phase, changes - start);
      end
    end

    phase = "bit by bit 10 to 11 to 01";
    begin
      int start;
      start = changes;
      set_code(2'b11, 1);
      set_code(2'b01, 1);
      wait_falls(HOLD + 8);
      if (changes - start != 1 || ref_gain != 2) begin
        failures++;
        $display("FAIL %s: %0d setting changes, expected one to gain two", phase, changes - start);
      end
    end

    // both bits at once
    phase = "both bits 01 to 10";
    stepped(2'b01, 2'b10, 1, 8);
    phase = "both bits 10 to 01";
    stepped(2'b10, 2'b01, 1, 2);

    // a code held for two edges is taken, even if it goes on to another
    phase = "two-edge code 01 to 10 to 00";
    set_code(2'b10, 0);
    set_code(2'b10, 0);
    set_code(2'b00, 0);
    wait_falls(HOLD + 8);

    // a new code while ready is low after a change
    phase = "change during hold";
    set_code(2'b01, 0);
    wait_falls(5);
    set_code(2'b10, 1);
    wait_falls(HOLD + 12);

    // reset in each state: idle with gain eight
    phase = "reset when idle";
    set_code(2'b10, 0);
    wait_falls(HOLD + 8);
    assert_reset(HALF / 2);
    run_until_ready();

    // code pending (ready already low, setting not yet moved)
    phase = "reset with a code pending";
    set_code(2'b01, 0);
    wait_falls(4);
    #(HALF + 10) if (!dut.pending || ready !== 1'b0) begin
      failures++;
      $display("FAIL %s: the setup did not reach a pending code", phase);
    end
    assert_reset(0);
    run_until_ready();

    // ready low after a change, in clk high
    phase = "reset during hold";
    set_code(2'b10, 0);
    wait_falls(5);
    assert_reset(HALF + HALF / 2);
    run_until_ready();

    // counting after reset, with a new code taken during the count
    phase = "reset during start-up";
    set_code(2'b00, 0);
    wait_falls(30);
    set_code(2'b01, 0);
    wait_falls(20);
    assert_reset(HALF / 3);
    wait_falls(10);
    set_code(2'b10, 1);
    run_until_ready();

    phase = "end";
    wait_falls(4);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
