// Does not compile, for the logic bench's tests
module logic_broken_tb;
  initial begin
    $display("failures = 0")
  end
endmodule
