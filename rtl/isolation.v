// Isolation gates at the engine's boundary, in the always-on domain. While
// ENABLE is low each holds its output at its idle value, whatever its input
// from the unpowered engine does.
module isolate_low (
  input  A,
  input  ENABLE,
  output Y
);
  assign Y = A & ENABLE;
endmodule

module isolate_high (
  input  A,
  input  ENABLE,
  output Y
);
  assign Y = A | !ENABLE;
endmodule
