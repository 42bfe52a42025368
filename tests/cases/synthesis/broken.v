module broken (
  input  A,
  output Y
);
  assign Y = A &;
endmodule
