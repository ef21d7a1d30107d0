// Gain select logic of the Docara stage. gain1 and gain0 pass through a two-flop
// synchroniser on the falling clk edge, and a code is taken only once it has read
// the same on two successive edges, so a code that moves one bit at a time is never
// applied half-way. ready falls at the edge that takes a new setting, the enables
// and comp8 follow at the next falling edge (the start of sampling), and ready rises
// HOLD_CYCLES (4) edges after that, so the first sample read with ready high comes
// from a settled evaluation. rst_n sets gain four with ready low at once, its release
// is retimed to a falling edge, and ready rises STARTUP_CYCLES (100) edges later,
// twice the stage's slowest start-up of 4.8 us.
// Codes (gain1 gain0): 00 and 11 give gain four, 01 gain two, 10 gain eight.

module docara_ctrl #(
    parameter int HOLD_CYCLES = 4,
    parameter int STARTUP_CYCLES = 100
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain1,
    input  logic gain0,
    output logic en4,
    output logic en4b,
    output logic en8,
    output logic en8b,
    output logic comp8,
    output logic comp8b,
    output logic ready
);

  localparam int COUNT_BITS = $clog2(STARTUP_CYCLES + 1);

  // reset release retimed to the falling edge
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // code synchroniser, plus the previous synchronised code
  logic [1:0] code_meta, code_sync, code_last;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      code_meta <= 2'b00;
      code_sync <= 2'b00;
      code_last <= 2'b00;
    end else begin
      code_meta <= {gain1, gain0};
      code_sync <= code_meta;
      code_last <= code_sync;
    end

  // setting asked for by the synchronised code
  logic want4, want8, stable;

  always_comb begin
    want4 = (code_sync != 2'b01);
    want8 = (code_sync == 2'b10);
  end

  assign stable = (code_sync == code_last);

  // applied and pending settings, hold counter, ready
  logic four, eight;
  logic pending, pending4, pending8;
  logic [COUNT_BITS-1:0] count;

  logic next_four, next_eight, next_pending, next_pending4, next_pending8;
  logic [COUNT_BITS-1:0] next_count;

  always_comb begin
    next_four = four;
    next_eight = eight;
    next_pending = 1'b0;
    next_pending4 = pending4;
    next_pending8 = pending8;
    next_count = (count != 0) ? count - 1'b1 : count;

    // a setting taken at the last edge is applied at this one
    if (pending) begin
      next_four = pending4;
      next_eight = pending8;
      if (next_count < COUNT_BITS'(HOLD_CYCLES)) next_count = COUNT_BITS'(HOLD_CYCLES);
    end

    if (stable && (want4 != next_four || want8 != next_eight)) begin
      next_pending = 1'b1;
      next_pending4 = want4;
      next_pending8 = want8;
    end
  end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      four <= 1'b1;
      eight <= 1'b0;
      pending <= 1'b0;
      pending4 <= 1'b1;
      pending8 <= 1'b0;
      count <= COUNT_BITS'(STARTUP_CYCLES);
      ready <= 1'b0;
    end else begin
      four <= next_four;
      eight <= next_eight;
      pending <= next_pending;
      pending4 <= next_pending4;
      pending8 <= next_pending8;
      count <= next_count;
      ready <= !next_pending && next_count == 0;
    end

  // outputs straight from the setting flops
  assign en4 = four;
  assign en4b = !four;
  assign en8 = eight;
  assign en8b = !eight;
  assign comp8 = eight;
  assign comp8b = !eight;

endmodule
