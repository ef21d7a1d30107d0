// Stands in for the design in the logic bench's tests
module logic_empty;
endmodule
