// Own lvt logic on LCLK: pacer, quiver register, acquisition engine, gate
// register and the capture flip-flops on CCLK. SEG_* high turns a segment on;
// the gate drivers invert it onto the PMOS gates G_*.

module fast_control #(
  parameter TRIAL = 3,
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
  input         REPLICA_END,
  output [3:0]  SEG_C,
  output [3:0]  SEG_M,
  output [3:0]  SEG_F,
  output [4:0]  SEG_Q,
  output        SEG_P,
  output [11:0] CODE,
  output        LCLK,
  output        CCLK,
  output        REPLICA_START,
  output        UP_Q,
  output        CARRY_Q,
  output        BORROW_Q,
  output        LOCKED_Q,
  output        RUN_Q,
  output        LOCKED
);
  wire        lclk_flag, pass, carry, borrow, up_l, owner, in_flight, can_up, can_down;
  wire        fine_up, fine_down, force_on, hold, hold_high, freeze, idle, boundary;
  wire        engine_load, engine_up, engine_down, take, give;
  wire [11:0] engine_code;
  wire [4:0]  count;
  wire [2:0]  ratio;
  reg         en_q;

  // enable
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      en_q <= 1'b0;
    else
      en_q <= EN;

  pacer pacer (
    .CLK(CLK), .RESET_B(RESET_B), .EN_Q(en_q), .DONE(DONE), .RUN_Q(RUN_Q), .IDLE(idle),
    .BOUNDARY(boundary), .REPLICA_END(REPLICA_END), .LCLK(LCLK), .CCLK(CCLK), .LCLK_FLAG(lclk_flag),
    .PASS(pass), .REPLICA_START(REPLICA_START), .RATIO(ratio)
  );

  quiver_register quiver (
    .CLK(CLK), .LCLK(LCLK), .LCLK_FLAG(lclk_flag), .RESET_B(RESET_B), .UP(UP), .HOLD(hold),
    .HOLD_HIGH(hold_high), .FREEZE(freeze), .FINE_UP(fine_up), .FINE_DOWN(fine_down),
    .COUNT(count), .UP_L(up_l), .CARRY(carry), .BORROW(borrow)
  );

  acquisition_engine #(.TRIAL(TRIAL), .FINE_PERIOD(FINE_PERIOD), .STEP_BACK(STEP_BACK)) engine (
    .CLK(CLK), .LCLK_FLAG(lclk_flag), .RESET_B(RESET_B), .EN_Q(en_q), .UP(up_l), .COUNT(count),
    .CARRY(carry), .BORROW(borrow), .CODE(CODE), .CAN_UP(can_up), .CAN_DOWN(can_down),
    .OWNER(owner), .IN_FLIGHT(in_flight), .PASS(pass), .RUN(RUN), .RUN_Q(RUN_Q),
    .LOCKED(LOCKED), .FORCE_ON(force_on), .HOLD(hold), .HOLD_HIGH(hold_high),
    .FREEZE(freeze), .IDLE(idle), .BOUNDARY(boundary), .LOAD(engine_load), .LOAD_CODE(engine_code),
    .MOVE_UP(engine_up), .MOVE_DOWN(engine_down), .TAKE(take), .GIVE(give)
  );

  gate_register gates (
    .CLK(CLK), .LCLK_FLAG(lclk_flag), .RESET_B(RESET_B), .PASS(pass), .CTRL_CODE(CTRL_CODE),
    .LOAD(engine_load), .LOAD_CODE(engine_code), .MOVE_UP(engine_up),
    .MOVE_DOWN(engine_down), .TAKE(take), .GIVE(give),
    .CODE(CODE), .OWNER(owner), .CAN_UP(can_up), .CAN_DOWN(can_down),
    .FINE_UP(fine_up), .FINE_DOWN(fine_down), .IN_FLIGHT(in_flight)
  );

  capture_flops capture (
    .CLK(CLK), .CCLK(CCLK), .LCLK_FLAG(lclk_flag), .RESET_B(RESET_B), .PASS(pass), .UP(UP),
    .CARRY(carry), .BORROW(borrow), .MOVED(fine_up | fine_down), .LOCKED(LOCKED), .RUN(RUN),
    .UP_Q(UP_Q), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q), .LOCKED_Q(LOCKED_Q), .RUN_Q(RUN_Q)
  );

  // segment outputs
  assign SEG_C = en_q ? (force_on ? 4'b1111 : CODE[11:8]) : 4'b0000;
  assign SEG_M = en_q ? (force_on ? 4'b1111 : CODE[7:4]) : 4'b0000;
  assign SEG_F = en_q ? (force_on ? 4'b1111 : CODE[3:0]) : 4'b0000;
  assign SEG_Q = en_q ? (force_on ? 5'b11111 : count) : 5'b00000;
  // The proportional segment takes the comparator's UP through its driver's
  // first gate only, so it acts within the period of the decision.
  assign SEG_P = en_q & (UP | force_on);
endmodule


// LCLK passes every RATIO-th CLK edge and CCLK passes an LCLK edge once the
// hd replica's DONE has been seen high after the last CCLK edge, and with
// RUN high no sooner than the eighth CLK edge after it. Both gates take
// flags registered on the CLK edge before, so a replica that ends close to
// an edge moves a whole pulse and never cuts one short.
module pacer (
  input        CLK,
  input        RESET_B,
  input        EN_Q,
  input        DONE,
  input        RUN_Q,
  input        IDLE,
  input        BOUNDARY,
  input        REPLICA_END,
  output       LCLK,
  output       CCLK,
  output       LCLK_FLAG,
  output reg   PASS,
  output reg   REPLICA_START,
  output [2:0] RATIO
);
  reg  [2:0] since, divider, ratio_code, elapsed;
  reg  [3:0] launches;
  reg        skip, end_first, end_second;

  // The ratio register resets to 0, which reads as 7, and the first CLK edge
  // after reset passes, so the first replica runs before any trial.
  assign RATIO = ratio_code == 3'd0 ? 3'd7 : ratio_code;
  assign LCLK_FLAG = !skip;

  // The replica is in flight from its launch until its end has passed both
  // synchronizer flip-flops, and elapsed then holds the CLK edges it took
  // plus one.
  wire       launch = LCLK_FLAG & (launches == 4'd0);
  wire       in_flight = end_second != REPLICA_START;
  wire [2:0] measured = elapsed == 3'd7 ? 3'd7 : elapsed - 3'd1;
  wire       apply = !in_flight & (elapsed != 3'd0) & (IDLE | (LCLK_FLAG & BOUNDARY));
  wire [2:0] ratio = apply ? measured : RATIO;

  // divider
  wire [2:0] divider_next = LCLK_FLAG ? 3'd0 : (divider == 3'd7 ? divider : divider + 3'd1);
  wire       lclk_next = divider_next >= ratio - 3'd1;
  wire [2:0] since_next = PASS ? 3'd0 : (since == 3'd7 ? since : since + 3'd1);
  // DONE is still high from the last launch on the edge that passes, so the
  // next edge cannot pass again.
  wire       pass_next = !PASS & EN_Q & DONE & lclk_next & (!RUN_Q | since_next == 3'd7);

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      divider <= 3'd0;
      skip <= 1'b0;
      PASS <= 1'b0;
      since <= 3'd0;
    end else begin
      divider <= divider_next;
      skip <= !lclk_next;
      PASS <= pass_next;
      since <= since_next;
    end

  clock_gate lclk_gate (.CLK(CLK), .ENABLE(LCLK_FLAG), .GCLK(LCLK));
  clock_gate cclk_gate (.CLK(CLK), .ENABLE(PASS), .GCLK(CCLK));

  // launch counter, each bit clocked only when it changes
  wire [3:0] launches_next = launches + 4'd1;
  wire [3:0] launch_clock;
  genvar k;
  generate
    for (k = 0; k < 4; k = k + 1) begin : launch_bits
      clock_gate gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (launches_next[k] != launches[k])),
                       .GCLK(launch_clock[k]));
      always @(posedge launch_clock[k] or negedge RESET_B)
        if (!RESET_B)
          launches[k] <= 1'b0;
        else
          launches[k] <= launches_next[k];
    end
  endgenerate

  // replica monitor, clocked only while a replica runs
  wire launch_clock_start, monitor_clock, ratio_clock;
  clock_gate start_gate (.CLK(CLK), .ENABLE(launch), .GCLK(launch_clock_start));
  clock_gate monitor_gate (.CLK(CLK), .ENABLE(launch | in_flight), .GCLK(monitor_clock));
  clock_gate ratio_gate (.CLK(CLK), .ENABLE(ratio != RATIO), .GCLK(ratio_clock));

  always @(posedge launch_clock_start or negedge RESET_B)
    if (!RESET_B)
      REPLICA_START <= 1'b0;
    else
      REPLICA_START <= !REPLICA_START;

  always @(posedge monitor_clock or negedge RESET_B)
    if (!RESET_B) begin
      end_first <= 1'b0;
      end_second <= 1'b0;
      elapsed <= 3'd0;
    end else begin
      end_first <= REPLICA_END;
      end_second <= end_first;
      elapsed <= launch ? 3'd0 : (elapsed == 3'd7 ? elapsed : elapsed + 3'd1);
    end

  always @(posedge ratio_clock or negedge RESET_B)
    if (!RESET_B)
      ratio_code <= 3'd0;
    else
      ratio_code <= ratio;
endmodule


// 5-bit count of the binary quivering bank, bit 0 the Wq/4 segment. UP is
// captured on LCLK and the count moves by it on the next LCLK edge.
module quiver_register (
  input            CLK,
  input            LCLK,
  input            LCLK_FLAG,
  input            RESET_B,
  input            UP,
  input            HOLD,
  input            HOLD_HIGH,
  input            FREEZE,
  input            FINE_UP,
  input            FINE_DOWN,
  output reg [4:0] COUNT,
  output reg       UP_L,
  output           CARRY,
  output           BORROW
);
  // count plus and minus one settle during the period, and the captured
  // decision only steers the final mux
  wire [4:0] plus = COUNT == 5'd31 ? COUNT : COUNT + 5'd1;
  wire [4:0] minus = COUNT == 5'd0 ? COUNT : COUNT - 5'd1;
  wire [4:0] stepped = UP_L ? plus : minus;
  // The move by 16 follows a fine move that the gate register makes on the
  // same edge, so the total current moves by one quarter of Wq.
  wire [4:0] moved = FINE_UP ? (stepped[4] ? stepped - 5'd16 : 5'd0)
                   : FINE_DOWN ? (stepped[4] ? 5'd31 : stepped + 5'd16)
                   : stepped;
  wire [4:0] next = HOLD ? (HOLD_HIGH ? 5'd31 : 5'd16) : FREEZE ? COUNT : moved;

  assign CARRY = (COUNT >= 5'd26) & UP_L;
  assign BORROW = (COUNT <= 5'd5) & ~UP_L;

  always @(posedge LCLK or negedge RESET_B)
    if (!RESET_B) begin
      UP_L <= 1'b0;
      COUNT[0] <= 1'b0;
    end else begin
      UP_L <= UP;
      COUNT[0] <= next[0];
    end

  // upper bits, each clocked only on the LCLK edges where it changes
  wire [4:1] bit_clock;
  genvar k;
  generate
    for (k = 1; k < 5; k = k + 1) begin : upper
      clock_gate gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (next[k] != COUNT[k])), .GCLK(bit_clock[k]));
      always @(posedge bit_clock[k] or negedge RESET_B)
        if (!RESET_B)
          COUNT[k] <= 1'b0;
        else
          COUNT[k] <= next[k];
    end
  endgenerate
endmodule


module gate_register (
  input             CLK,
  input             LCLK_FLAG,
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

  wire [11:0] code_next = OWNER ? (PASS ? CTRL_CODE : CODE)
                        : LOAD ? LOAD_CODE : MOVE_UP ? up_code : MOVE_DOWN ? down_code : CODE;
  wire        owner_next = TAKE ? 1'b0 : GIVE ? 1'b1 : OWNER;

  // Under the controller the register is clocked only on CCLK edges and when
  // the engine takes it back.
  wire gates_clock;
  clock_gate gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (!OWNER | PASS | TAKE)), .GCLK(gates_clock));

  always @(posedge gates_clock or negedge RESET_B)
    if (!RESET_B) begin
      CODE <= 12'd0;
      OWNER <= 1'b0;
    end else begin
      CODE <= code_next;
      OWNER <= owner_next;
    end
endmodule


module capture_flops (
  input      CLK,
  input      CCLK,
  input      LCLK_FLAG,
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

  // A CARRY or BORROW raised on any LCLK edge is held until the next CCLK
  // edge, since a limit cycle near the CCLK period can otherwise miss every
  // capture.
  wire carry_next = !PASS & (carry_held | CARRY);
  wire borrow_next = !PASS & (borrow_held | BORROW);
  wire held_clock;
  clock_gate gate (.CLK(CLK), .ENABLE(LCLK_FLAG & ({carry_next, borrow_next} != {carry_held, borrow_held})),
                   .GCLK(held_clock));

  always @(posedge held_clock or negedge RESET_B)
    if (!RESET_B) begin
      carry_held <= 1'b0;
      borrow_held <= 1'b0;
    end else begin
      carry_held <= carry_next;
      borrow_held <= borrow_next;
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


// UP is the decision captured on LCLK, one LCLK period after the comparator
// fired, and every count of the engine is in LCLK periods.
module acquisition_engine #(
  parameter TRIAL = 3,
  parameter FINE_PERIOD = 2,
  parameter STEP_BACK = 1
) (
  input             CLK,
  input             LCLK_FLAG,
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
  output            IDLE,
  output            BOUNDARY,
  output reg        LOAD,
  output reg [11:0] LOAD_CODE,
  output reg        MOVE_UP,
  output reg        MOVE_DOWN,
  output reg        TAKE,
  output            GIVE
);
  localparam IDLE_STATE = 3'd0, CHARGE = 3'd1, SEARCH = 3'd2, FINE = 3'd3,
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

  // A count of 26 or more with a low decision, or 5 or less with a high one,
  // asks for no move and counts as in band. With the proportional segment the
  // count can rest on 26 for good, and the lock would then never come.
  wire       in_band = !CARRY && !BORROW;
  wire       reversal = UP != up_last;
  wire       at_rail = (COUNT == 5'd31 && UP) || (COUNT == 5'd0 && !UP);
  wire       dropout = CODE == 12'hfff && COUNT == 5'd31 && UP;
  wire       empty = CODE == 12'h000 && COUNT == 5'd0 && !UP;
  wire       fire = state == LOCK && saturated == 3'd4 && at_rail && !IN_FLIGHT && !dropout && !empty;
  wire       can_move = UP ? CAN_UP : CAN_DOWN;

  assign LOCKED = state == LOCK;
  assign FORCE_ON = state == CHARGE;
  assign IDLE = state == IDLE_STATE;
  // the pacer may change the LCLK ratio only on an edge that ends a trial or a move
  assign BOUNDARY = !(state == SEARCH && timer != TRIAL - 1) && !(state == FINE && timer != FINE_PERIOD - 1);
  // The quiver register is held on every edge that enters, stays in or leaves
  // a held state, so the last move of a search or step back brings no move by 16.
  assign HOLD = held(state) || held(next_state);
  assign HOLD_HIGH = next_state == CHARGE || (state == CHARGE && next_state == LOCK);
  assign FREEZE = state == IDLE_STATE;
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
      next_state = IDLE_STATE;
    else case (state)
      IDLE_STATE: begin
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

      // quiver register free, fine moves on CARRY and BORROW at the LCLK rate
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
        next_state = IDLE_STATE;
    endcase
  end

  // CCLK edges since the last reversal of the decision
  wire [2:0] saturated_next = state != LOCK || reversal || fire ? 3'd0
                            : PASS && saturated != 3'd4 ? saturated + 3'd1 : saturated;
  wire       retained_next = retained | next_state == LOCK;

  // In lock and in idle the engine's registers keep their values until the
  // state changes, so their clock stops there and only the saturation
  // timer's clocks run.
  wire engine_clock, timer_clock, reversal_clock;
  wire resting = (state == LOCK || state == IDLE_STATE) && next_state == state;
  clock_gate engine_gate (.CLK(CLK), .ENABLE(LCLK_FLAG & !resting), .GCLK(engine_clock));
  clock_gate timer_gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (saturated_next != saturated)), .GCLK(timer_clock));
  clock_gate reversal_gate (.CLK(CLK), .ENABLE(LCLK_FLAG & reversal), .GCLK(reversal_clock));

  always @(posedge engine_clock or negedge RESET_B)
    if (!RESET_B) begin
      state <= IDLE_STATE;
      timer <= 4'd0;
      bank <= 2'd0;
      level <= 3'd0;
      run_up <= 1'b0;
      moved <= 1'b0;
      run_length <= 4'd0;
      retained <= 1'b0;
    end else begin
      state <= next_state;
      timer <= next_timer;
      bank <= next_bank;
      level <= next_level;
      run_up <= next_run_up;
      moved <= next_moved;
      run_length <= next_run_length;
      retained <= retained_next;
    end

  always @(posedge timer_clock or negedge RESET_B)
    if (!RESET_B)
      saturated <= 3'd0;
    else
      saturated <= saturated_next;

  always @(posedge reversal_clock or negedge RESET_B)
    if (!RESET_B)
      up_last <= 1'b0;
    else
      up_last <= UP;
endmodule
