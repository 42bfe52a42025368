module parity (
  input      CLK,
  input      RESET_B,
  input      A,
  input      B,
  output reg Q
);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= A ^ B;
endmodule
