// Latch and AND. The latch is open while CLK is low, so ENABLE may change
// after a rising edge without cutting the high phase that follows it.
module clock_gate (
  input  CLK,
  input  ENABLE,
  output GCLK
);
  reg enable_latched;

  always @(CLK or ENABLE)
    if (!CLK)
      enable_latched = ENABLE;

  assign GCLK = CLK & enable_latched;
endmodule
