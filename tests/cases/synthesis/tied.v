module tied (
  input        A,
  output [3:0] Y
);
  assign Y = {1'b1, A, 1'b0, ~A};
endmodule
