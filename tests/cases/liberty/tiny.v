// a loadable 3-bit counter with a select, for mapping to the lvt cells
module tiny (
  input            CLK,
  input            RESET_B,
  input            LOAD,
  input      [2:0] VALUE,
  input            S,
  input            A,
  input            B,
  output reg [2:0] COUNT,
  output           Y
);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      COUNT <= 3'd0;
    else if (LOAD)
      COUNT <= VALUE;
    else
      COUNT <= COUNT + 3'd1;

  assign Y = S ? A : !B;
endmodule
