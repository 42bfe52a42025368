module latch (
  input      ENABLE,
  input      D,
  output reg Q
);
  always @(ENABLE or D)
    if (ENABLE)
      Q = D;
endmodule
