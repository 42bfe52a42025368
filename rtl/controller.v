// hd controller on CCLK: coarse, medium and fine thermometer registers and the
// FSM that takes the code over from the acquisition engine. CODE_IN is the gate
// register, CODE is {coarse, medium, fine}. MOVED and MOVED_UP tell the gate
// register which fine move the code it loads next makes.

module controller (
  input             CCLK,
  input             RESET_B,
  input             CARRY_Q,
  input             BORROW_Q,
  input             LOCKED_Q,
  input      [11:0] CODE_IN,
  output reg [11:0] CODE,
  output reg        RUN,
  output            MOVED,
  output reg        MOVED_UP
);
  `include "code_step.vh"

  // The CARRY or BORROW captured on the edge after a move was raised before
  // the quiver register recentred, so it is skipped.
  reg skip;

  assign MOVED = skip;

  wire [11:0] up_code = code_up(CODE);
  wire [11:0] down_code = code_down(CODE);

  always @(posedge CCLK or negedge RESET_B)
    if (!RESET_B) begin
      CODE <= 12'd0;
      RUN <= 1'b0;
      skip <= 1'b0;
      MOVED_UP <= 1'b0;
    end else if (!RUN) begin
      if (LOCKED_Q) begin
        CODE <= CODE_IN;
        RUN <= 1'b1;
        skip <= 1'b0;
      end
    end else if (!LOCKED_Q)
      RUN <= 1'b0;
    else if (skip)
      skip <= 1'b0;
    else if (CARRY_Q && up_code != CODE) begin
      CODE <= up_code;
      skip <= 1'b1;
      MOVED_UP <= 1'b1;
    end else if (BORROW_Q && down_code != CODE) begin
      CODE <= down_code;
      skip <= 1'b1;
      MOVED_UP <= 1'b0;
    end
endmodule
