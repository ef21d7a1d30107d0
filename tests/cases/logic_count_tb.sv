// Prints a known failure count for the logic bench's tests
module logic_count_tb;
  initial begin
    $display("checks = 7");
    $display("failures = 2");
    $finish;
  end
endmodule
