// Own lvt logic on CLK: pacer, quiver register, acquisition engine, gate
// register and the capture flip-flops on CCLK. SEG_* high turns a segment on;
// the gate drivers invert it onto the PMOS gates G_*.

module fast_control #(
  parameter TRIAL = 2,
  parameter FINE_PERIOD = 2,
  parameter STEP_BACK = 1
) (
  input         CLK,
  input         RESET_B,
  input         EN,
  input         UP,
  input         DONE,
  input         RUN,
  input  [11:0] CTRL_CODE,
  output [3:0]  SEG_C,
  output [3:0]  SEG_M,
  output [3:0]  SEG_F,
  output [4:0]  SEG_Q,
  output [11:0] CODE,
  output        CCLK,
  output        UP_Q,
  output        CARRY_Q,
  output        BORROW_Q,
  output        LOCKED_Q,
  output        RUN_Q,
  output        LOCKED
);
  wire        pass, carry, borrow, owner, in_flight, can_up, can_down;
  wire        fine_up, fine_down, force_on, hold, hold_high, freeze;
  wire        engine_load, engine_up, engine_down, take, give;
  wire [11:0] engine_code;
  wire [4:0]  count;
  reg         en_q;

  // enable
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      en_q <= 1'b0;
    else
      en_q <= EN;

  pacer pacer (
    .CLK(CLK), .RESET_B(RESET_B), .EN_Q(en_q), .DONE(DONE), .RUN_Q(RUN_Q),
    .CCLK(CCLK), .PASS(pass)
  );

  quiver_register quiver (
    .CLK(CLK), .RESET_B(RESET_B), .UP(UP), .HOLD(hold), .HOLD_HIGH(hold_high),
    .FREEZE(freeze), .FINE_UP(fine_up), .FINE_DOWN(fine_down),
    .COUNT(count), .CARRY(carry), .BORROW(borrow)
  );

  acquisition_engine #(.TRIAL(TRIAL), .FINE_PERIOD(FINE_PERIOD), .STEP_BACK(STEP_BACK)) engine (
    .CLK(CLK), .RESET_B(RESET_B), .EN_Q(en_q), .UP(UP), .COUNT(count),
    .CARRY(carry), .BORROW(borrow), .CODE(CODE), .CAN_UP(can_up), .CAN_DOWN(can_down),
    .OWNER(owner), .IN_FLIGHT(in_flight), .PASS(pass), .RUN(RUN), .RUN_Q(RUN_Q),
    .LOCKED(LOCKED), .FORCE_ON(force_on), .HOLD(hold), .HOLD_HIGH(hold_high),
    .FREEZE(freeze), .LOAD(engine_load), .LOAD_CODE(engine_code),
    .MOVE_UP(engine_up), .MOVE_DOWN(engine_down), .TAKE(take), .GIVE(give)
  );

  gate_register gates (
    .CLK(CLK), .RESET_B(RESET_B), .PASS(pass), .CTRL_CODE(CTRL_CODE),
    .LOAD(engine_load), .LOAD_CODE(engine_code), .MOVE_UP(engine_up),
    .MOVE_DOWN(engine_down), .TAKE(take), .GIVE(give),
    .CODE(CODE), .OWNER(owner), .CAN_UP(can_up), .CAN_DOWN(can_down),
    .FINE_UP(fine_up), .FINE_DOWN(fine_down), .IN_FLIGHT(in_flight)
  );

  capture_flops capture (
    .CLK(CLK), .CCLK(CCLK), .RESET_B(RESET_B), .PASS(pass), .UP(UP), .CARRY(carry), .BORROW(borrow),
    .MOVED(fine_up | fine_down), .LOCKED(LOCKED), .RUN(RUN),
    .UP_Q(UP_Q), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q), .LOCKED_Q(LOCKED_Q), .RUN_Q(RUN_Q)
  );

  // segment outputs
  assign SEG_C = en_q ? (force_on ? 4'b1111 : CODE[11:8]) : 4'b0000;
  assign SEG_M = en_q ? (force_on ? 4'b1111 : CODE[7:4]) : 4'b0000;
  assign SEG_F = en_q ? (force_on ? 4'b1111 : CODE[3:0]) : 4'b0000;
  assign SEG_Q = en_q ? (force_on ? 5'b11111 : count) : 5'b00000;
endmodule


// CCLK passes a CLK edge once the replica's DONE has been seen high after the
// last CCLK edge, and with RUN high no sooner than the eighth CLK edge after it.
module pacer (
  input  CLK,
  input  RESET_B,
  input  EN_Q,
  input  DONE,
  input  RUN_Q,
  output CCLK,
  output PASS
);
  reg       done_q;
  reg [2:0] since;

  assign PASS = EN_Q & done_q & (~RUN_Q | (since == 3'd7));

  // DONE is still high from the last launch on the edge that passes, so that
  // edge clears done_q instead of sampling it.
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      done_q <= 1'b0;
      since <= 3'd0;
    end else begin
      done_q <= PASS ? 1'b0 : DONE;
      since <= PASS ? 3'd0 : (since == 3'd7 ? since : since + 3'd1);
    end

  clock_gate gate (.CLK(CLK), .ENABLE(PASS), .GCLK(CCLK));
endmodule


// 5-bit count of the binary quivering bank, bit 0 the Wq/4 segment
module quiver_register (
  input            CLK,
  input            RESET_B,
  input            UP,
  input            HOLD,
  input            HOLD_HIGH,
  input            FREEZE,
  input            FINE_UP,
  input            FINE_DOWN,
  output reg [4:0] COUNT,
  output           CARRY,
  output           BORROW
);
  wire [4:0] stepped = UP ? (COUNT == 5'd31 ? COUNT : COUNT + 5'd1)
                          : (COUNT == 5'd0 ? COUNT : COUNT - 5'd1);
  // The move by 16 follows a fine move that the gate register makes on the
  // same edge, so the total current moves by one quarter of Wq.
  wire [4:0] moved = FINE_UP ? (stepped[4] ? stepped - 5'd16 : 5'd0)
                   : FINE_DOWN ? (stepped[4] ? 5'd31 : stepped + 5'd16)
                   : stepped;

  assign CARRY = (COUNT >= 5'd26) & UP;
  assign BORROW = (COUNT <= 5'd5) & ~UP;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      COUNT <= 5'd0;
    else if (HOLD)
      COUNT <= HOLD_HIGH ? 5'd31 : 5'd16;
    else if (!FREEZE)
      COUNT <= moved;
endmodule


module gate_register (
  input             CLK,
  input             RESET_B,
  input             PASS,
  input      [11:0] CTRL_CODE,
  input             LOAD,
  input      [11:0] LOAD_CODE,
  input             MOVE_UP,
  input             MOVE_DOWN,
  input             TAKE,
  input             GIVE,
  output reg [11:0] CODE,
  output reg        OWNER,
  output            CAN_UP,
  output            CAN_DOWN,
  output            FINE_UP,
  output            FINE_DOWN,
  output            IN_FLIGHT
);
  `include "code_step.vh"

  wire [11:0] up_code = code_up(CODE);
  wire [11:0] down_code = code_down(CODE);
  wire        load_ctrl = OWNER & PASS;

  assign CAN_UP = up_code != CODE;
  assign CAN_DOWN = down_code != CODE;
  assign FINE_UP = OWNER ? load_ctrl & CAN_UP & (CTRL_CODE == up_code) : MOVE_UP & CAN_UP;
  assign FINE_DOWN = OWNER ? load_ctrl & CAN_DOWN & (CTRL_CODE == down_code) : MOVE_DOWN & CAN_DOWN;
  assign IN_FLIGHT = OWNER & (CTRL_CODE != CODE);

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      CODE <= 12'd0;
      OWNER <= 1'b0;
    end else begin
      if (OWNER) begin
        if (PASS)
          CODE <= CTRL_CODE;
      end else if (LOAD)
        CODE <= LOAD_CODE;
      else if (MOVE_UP)
        CODE <= up_code;
      else if (MOVE_DOWN)
        CODE <= down_code;

      if (TAKE)
        OWNER <= 1'b0;
      else if (GIVE)
        OWNER <= 1'b1;
    end
endmodule


module capture_flops (
  input      CLK,
  input      CCLK,
  input      RESET_B,
  input      PASS,
  input      UP,
  input      CARRY,
  input      BORROW,
  input      MOVED,
  input      LOCKED,
  input      RUN,
  output reg UP_Q,
  output reg CARRY_Q,
  output reg BORROW_Q,
  output reg LOCKED_Q,
  output reg RUN_Q
);
  reg carry_held, borrow_held;

  // A CARRY or BORROW raised on any CLK edge is held until the next CCLK edge,
  // since a limit cycle near the CCLK period can otherwise miss every capture.
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      carry_held <= 1'b0;
      borrow_held <= 1'b0;
    end else begin
      carry_held <= !PASS & (carry_held | CARRY);
      borrow_held <= !PASS & (borrow_held | BORROW);
    end

  // A request captured on the edge at which a fine move lands is the one that
  // move answers, since the quiver register recentres only after that edge.
  always @(posedge CCLK or negedge RESET_B)
    if (!RESET_B) begin
      UP_Q <= 1'b0;
      CARRY_Q <= 1'b0;
      BORROW_Q <= 1'b0;
      LOCKED_Q <= 1'b0;
      RUN_Q <= 1'b0;
    end else begin
      UP_Q <= UP;
      CARRY_Q <= (carry_held | CARRY) & !MOVED;
      BORROW_Q <= (borrow_held | BORROW) & !MOVED;
      LOCKED_Q <= LOCKED;
      RUN_Q <= RUN;
    end
endmodule


module acquisition_engine #(
  parameter TRIAL = 2,
  parameter FINE_PERIOD = 2,
  parameter STEP_BACK = 1
) (
  input             CLK,
  input             RESET_B,
  input             EN_Q,
  input             UP,
  input      [4:0]  COUNT,
  input             CARRY,
  input             BORROW,
  input      [11:0] CODE,
  input             CAN_UP,
  input             CAN_DOWN,
  input             OWNER,
  input             IN_FLIGHT,
  input             PASS,
  input             RUN,
  input             RUN_Q,
  output            LOCKED,
  output            FORCE_ON,
  output            HOLD,
  output            HOLD_HIGH,
  output            FREEZE,
  output reg        LOAD,
  output reg [11:0] LOAD_CODE,
  output reg        MOVE_UP,
  output reg        MOVE_DOWN,
  output reg        TAKE,
  output            GIVE
);
  localparam IDLE = 3'd0, CHARGE = 3'd1, SEARCH = 3'd2, FINE = 3'd3,
             BACK = 3'd4, TRACK = 3'd5, LOCK = 3'd6;

  reg [2:0] state, next_state;
  reg [3:0] timer, next_timer;
  reg [1:0] bank, next_bank;
  reg [2:0] level, next_level;
  reg       run_up, next_run_up, moved, next_moved;
  reg [3:0] run_length, next_run_length;
  reg       retained;
  reg [2:0] saturated;
  reg       up_last;

  wire       in_band = COUNT >= 5'd6 && COUNT <= 5'd25;
  wire       reversal = UP != up_last;
  wire       at_rail = (COUNT == 5'd31 && UP) || (COUNT == 5'd0 && !UP);
  wire       dropout = CODE == 12'hfff && COUNT == 5'd31 && UP;
  wire       empty = CODE == 12'h000 && COUNT == 5'd0 && !UP;
  wire       fire = state == LOCK && saturated == 3'd4 && at_rail && !IN_FLIGHT && !dropout && !empty;
  wire       can_move = UP ? CAN_UP : CAN_DOWN;

  assign LOCKED = state == LOCK;
  assign FORCE_ON = state == CHARGE;
  // The quiver register is held on every edge that enters, stays in or leaves
  // a held state, so the last move of a search or step back brings no move by 16.
  assign HOLD = held(state) || held(next_state);
  assign HOLD_HIGH = next_state == CHARGE || (state == CHARGE && next_state == LOCK);
  assign FREEZE = state == IDLE;
  // RUN high against RUN_Q low marks the first CCLK edge after the controller
  // loaded the code, so a RUN left high from an earlier lock never takes over.
  assign GIVE = state == LOCK && !OWNER && PASS && RUN && !RUN_Q;

  function held;
    input [2:0] which;
    held = which == CHARGE || which == SEARCH || which == FINE || which == BACK;
  endfunction

  function [3:0] thermometer;
    input [2:0] segments;
    thermometer = segments == 3'd0 ? 4'b0000 : segments == 3'd1 ? 4'b0001 :
                  segments == 3'd2 ? 4'b0011 : segments == 3'd3 ? 4'b0111 : 4'b1111;
  endfunction

  function [11:0] with_field;
    input [11:0] code;
    input [1:0]  which;
    input [3:0]  value;
    with_field = which == 2'd0 ? {value, code[7:0]} :
                 which == 2'd1 ? {code[11:8], value, code[3:0]} : {code[11:4], value};
  endfunction

  always @(*) begin
    next_state = state;
    next_timer = timer;
    next_bank = bank;
    next_level = level;
    next_run_up = run_up;
    next_moved = moved;
    next_run_length = run_length;
    LOAD = 1'b0;
    LOAD_CODE = CODE;
    MOVE_UP = 1'b0;
    MOVE_DOWN = 1'b0;
    TAKE = !EN_Q;

    if (!EN_Q)
      next_state = IDLE;
    else case (state)
      IDLE: begin
        next_state = CHARGE;
        next_timer = 4'd0;
      end

      // every segment on until the first high decision or 16 periods
      CHARGE:
        if (!UP) begin
          next_timer = 4'd0;
          next_moved = 1'b0;
          next_run_length = 4'd0;
          if (retained)
            next_state = FINE;
          else begin
            next_state = SEARCH;
            next_bank = 2'd0;
            next_level = 3'd2;
            LOAD = 1'b1;
            LOAD_CODE = {4'b0011, 8'h00};
          end
        end else if (timer == 4'd15) begin
          next_state = LOCK;
          LOAD = 1'b1;
          LOAD_CODE = 12'hfff;
        end else
          next_timer = timer + 4'd1;

      // binary search of one bank: 2, then 1 or 3, then 4 where needed
      SEARCH:
        if (timer != TRIAL - 1)
          next_timer = timer + 4'd1;
        else begin
          next_timer = 4'd0;
          LOAD = 1'b1;
          if (UP && (level == 3'd2 || level == 3'd3)) begin
            next_level = level + 3'd1;
            LOAD_CODE = with_field(CODE, bank, thermometer(level + 3'd1));
          end else if (!UP && level == 3'd2) begin
            next_level = 3'd1;
            LOAD_CODE = with_field(CODE, bank, thermometer(3'd1));
          end else begin
            // keep the highest level judged below
            LOAD_CODE = with_field(CODE, bank, thermometer(UP ? level : level - 3'd1));
            if (bank == 2'd2)
              next_state = FINE;
            else begin
              next_bank = bank + 2'd1;
              next_level = 3'd2;
              LOAD_CODE = with_field(LOAD_CODE, bank + 2'd1, thermometer(3'd2));
            end
          end
        end

      // one fine segment every FINE_PERIOD periods until the decision reverses
      FINE:
        if (timer != FINE_PERIOD - 1)
          next_timer = timer + 4'd1;
        else begin
          next_timer = 4'd0;
          if (!moved || UP == run_up) begin
            next_moved = 1'b1;
            next_run_up = UP;
            if (!can_move)
              next_state = LOCK;
            else begin
              MOVE_UP = UP;
              MOVE_DOWN = !UP;
              if (run_length != 4'd15)
                next_run_length = run_length + 4'd1;
            end
          end else begin
            next_run_length = STEP_BACK == 0 ? 4'd0 : STEP_BACK == 1 ? run_length >> 1 : run_length;
            next_state = next_run_length == 4'd0 ? TRACK : BACK;
            next_timer = 4'd0;
          end
        end

      // step back against the run, one segment a period
      BACK: begin
        MOVE_UP = !run_up;
        MOVE_DOWN = run_up;
        next_run_length = run_length - 4'd1;
        if (run_length == 4'd1 || !(run_up ? CAN_DOWN : CAN_UP))
          next_state = TRACK;
      end

      // quiver register free, fine moves on CARRY and BORROW at the CLK rate
      TRACK: begin
        MOVE_UP = CARRY;
        MOVE_DOWN = BORROW;
        if (dropout || empty)
          next_state = LOCK;
        else if (!in_band)
          next_timer = 4'd0;
        else if (timer == 4'd15)
          next_state = LOCK;
        else
          next_timer = timer + 4'd1;
      end

      LOCK:
        if (fire) begin
          TAKE = 1'b1;
          next_state = FINE;
          next_timer = 4'd0;
          next_moved = 1'b0;
          next_run_length = 4'd0;
        end

      default:
        next_state = IDLE;
    endcase
  end

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      state <= IDLE;
      timer <= 4'd0;
      bank <= 2'd0;
      level <= 3'd0;
      run_up <= 1'b0;
      moved <= 1'b0;
      run_length <= 4'd0;
      retained <= 1'b0;
      saturated <= 3'd0;
      up_last <= 1'b0;
    end else begin
      state <= next_state;
      timer <= next_timer;
      bank <= next_bank;
      level <= next_level;
      run_up <= next_run_up;
      moved <= next_moved;
      run_length <= next_run_length;
      up_last <= UP;
      if (next_state == LOCK)
        retained <= 1'b1;
      // CCLK edges since the last reversal of the decision
      if (state != LOCK || reversal || fire)
        saturated <= 3'd0;
      else if (PASS && saturated != 3'd4)
        saturated <= saturated + 3'd1;
    end
endmodule
