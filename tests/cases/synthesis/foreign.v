(* blackbox *)
module macro (
  input  A,
  output Y
);
endmodule

module foreign (
  input  A,
  output Y
);
  wire inner;

  macro core (.A(~A), .Y(inner));
  assign Y = ~inner;
endmodule
