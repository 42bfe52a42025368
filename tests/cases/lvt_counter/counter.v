module counter (
  input            CLK,
  input            RESET_B,
  input            UP,
  output reg [4:0] COUNT
);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      COUNT <= 5'd0;
    else if (UP && COUNT != 5'd31)
      COUNT <= COUNT + 5'd1;
    else if (!UP && COUNT != 5'd0)
      COUNT <= COUNT - 5'd1;
endmodule
