// Own lvt logic on LCLK in two power domains. The acquisition engine sits
// behind an NMOS footer that the always-on part turns off while the
// controller owns the gate register. SEG_* high turns a segment on; the gate
// drivers invert it onto the PMOS gates G_*.

module fast_control #(
  parameter TRIAL = 3,
  parameter FINE_PERIOD = 2,
  parameter STEP_BACK = 1,
  parameter POWER_UP = 2
) (
  input         CLK,
  input         RESET_B,
  input         EN,
  input         UP,
  input         DONE,
  input         RUN,
  input  [11:0] CTRL_CODE,
  input         CTRL_MOVED,
  input         CTRL_MOVED_UP,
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
  wire        engine_clock, engine_reset_b, lclk_flag, en_q, up_l, carry, borrow, retained, reacquire, charged;
  wire [4:0]  count;
  // {LOCKED, FORCE_ON, HOLD, HOLD_HIGH, FREEZE, LOAD, MOVE_UP, MOVE_DOWN, LOAD_CODE, IDLE, BOUNDARY}
  wire [21:0] engine_out;

  always_on #(.POWER_UP(POWER_UP)) always_on (
    .CLK(CLK), .RESET_B(RESET_B), .EN(EN), .UP(UP), .DONE(DONE), .RUN(RUN), .CTRL_CODE(CTRL_CODE),
    .CTRL_MOVED(CTRL_MOVED), .CTRL_MOVED_UP(CTRL_MOVED_UP), .REPLICA_END(REPLICA_END), .ENGINE(engine_out),
    .ENGINE_CLOCK(engine_clock), .ENGINE_RESET_B(engine_reset_b), .LCLK_FLAG(lclk_flag), .EN_Q(en_q),
    .UP_L(up_l), .COUNT(count), .CARRY(carry), .BORROW(borrow), .RETAINED(retained), .REACQUIRE(reacquire),
    .CHARGED(charged), .SEG_C(SEG_C), .SEG_M(SEG_M), .SEG_F(SEG_F), .SEG_Q(SEG_Q), .SEG_P(SEG_P), .CODE(CODE),
    .LCLK(LCLK), .CCLK(CCLK), .REPLICA_START(REPLICA_START), .UP_Q(UP_Q), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q),
    .LOCKED_Q(LOCKED_Q), .RUN_Q(RUN_Q), .LOCKED(LOCKED)
  );

  acquisition_engine #(.TRIAL(TRIAL), .FINE_PERIOD(FINE_PERIOD), .STEP_BACK(STEP_BACK)) engine (
    .CLK(engine_clock), .LCLK_FLAG(lclk_flag), .RESET_B(engine_reset_b), .EN_Q(en_q), .RETAINED(retained),
    .REACQUIRE(reacquire), .CHARGED(charged), .UP(up_l), .COUNT(count), .CARRY(carry), .BORROW(borrow), .CODE(CODE),
    .LOCKED(engine_out[21]), .FORCE_ON(engine_out[20]), .HOLD(engine_out[19]), .HOLD_HIGH(engine_out[18]),
    .FREEZE(engine_out[17]), .LOAD(engine_out[16]), .MOVE_UP(engine_out[15]), .MOVE_DOWN(engine_out[14]),
    .LOAD_CODE(engine_out[13:2]), .IDLE(engine_out[1]), .BOUNDARY(engine_out[0])
  );
endmodule


module always_on #(
  parameter POWER_UP = 2
) (
  input         CLK,
  input         RESET_B,
  input         EN,
  input         UP,
  input         DONE,
  input         RUN,
  input  [11:0] CTRL_CODE,
  input         CTRL_MOVED,
  input         CTRL_MOVED_UP,
  input         REPLICA_END,
  input  [21:0] ENGINE,
  output        ENGINE_CLOCK,
  output        ENGINE_RESET_B,
  output        LCLK_FLAG,
  output reg    EN_Q,
  output        UP_L,
  output [4:0]  COUNT,
  output        CARRY,
  output        BORROW,
  output        RETAINED,
  output        REACQUIRE,
  output        CHARGED,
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
  wire        awake, footer_on, pass, owner, in_flight, fine_up, fine_down, fire, idle, boundary;
  wire        engine_locked, engine_force_on, hold, hold_high, engine_freeze, load, move_up, move_down;
  wire [11:0] load_code;
  wire [2:0]  ratio;

  // Isolation. With the engine off, IDLE and BOUNDARY read high, so the
  // pacer may change the LCLK ratio on any edge, and the rest read low.
  wire [21:0] isolated;
  genvar k;
  generate
    for (k = 2; k < 22; k = k + 1) begin : low
      isolate_low gate (.A(ENGINE[k]), .ENABLE(awake), .Y(isolated[k]));
    end
    for (k = 0; k < 2; k = k + 1) begin : high
      isolate_high gate (.A(ENGINE[k]), .ENABLE(awake), .Y(isolated[k]));
    end
  endgenerate
  assign {engine_locked, engine_force_on, hold, hold_high, engine_freeze, load, move_up, move_down, load_code,
          idle, boundary} = isolated;

  // While the engine's domain powers up for a first EN or a wake-up, and
  // while the engine is still idle after it, the always-on part runs the
  // charge through the same override. The first high decision ends it for
  // good, and CHARGED then sends the engine past its own charge. Every term
  // comes from a flip-flop that is steady when another of them changes, so
  // the override cannot glitch at a take.
  wire early_charge = EN_Q & footer_on & !owner & idle & !REACQUIRE & !CHARGED & UP_L;
  wire force_on = engine_force_on | early_charge;

  // The engine rests in lock until its domain is off, and from then on the
  // controller's ownership stands for the lock.
  assign LOCKED = engine_locked | owner;
  wire take = fire | !EN_Q;
  wire taking = take & owner;
  wire give = engine_locked & !owner & pass & RUN & !RUN_Q;

  // EN's synchronizer sees every CLK edge, since a clock gate would have to
  // sample the asynchronous EN itself.
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      EN_Q <= 1'b0;
    else
      EN_Q <= EN;

  footer_control #(.POWER_UP(POWER_UP)) footer (
    .CLK(CLK), .LCLK_FLAG(LCLK_FLAG), .RESET_B(RESET_B), .EN_Q(EN_Q), .OWNER(owner), .LOCKED(engine_locked),
    .UP_L(UP_L), .IDLE(idle), .FIRE(fire), .GIVE(give), .FOOTER_ON(footer_on), .AWAKE(awake), .RETAINED(RETAINED),
    .REACQUIRE(REACQUIRE), .CHARGED(CHARGED)
  );
  // The engine's clock starts on the edge after its reset is released, so
  // the release never races a clock edge.
  assign ENGINE_RESET_B = RESET_B & awake;
  clock_gate engine_gate (.CLK(CLK), .ENABLE(awake), .GCLK(ENGINE_CLOCK));

  pacer pacer (
    .CLK(CLK), .RESET_B(RESET_B), .EN_Q(EN_Q), .DONE(DONE), .RUN_Q(RUN_Q), .IDLE(idle),
    .BOUNDARY(boundary), .REPLICA_END(REPLICA_END), .LCLK(LCLK), .CCLK(CCLK), .LCLK_FLAG(LCLK_FLAG),
    .PASS(pass), .REPLICA_START(REPLICA_START), .RATIO(ratio)
  );

  // While EN is low the count keeps its value, whether the engine is idle or off.
  quiver_register quiver (
    .CLK(CLK), .LCLK(LCLK), .LCLK_FLAG(LCLK_FLAG), .RESET_B(RESET_B), .UP(UP), .HOLD(hold),
    .HOLD_HIGH(hold_high), .FREEZE(engine_freeze | !EN_Q), .FINE_UP(fine_up), .FINE_DOWN(fine_down),
    .COUNT(COUNT), .UP_L(UP_L), .CARRY(CARRY), .BORROW(BORROW)
  );

  gate_register gates (
    .CLK(CLK), .LCLK_FLAG(LCLK_FLAG), .RESET_B(RESET_B), .PASS(pass), .CTRL_CODE(CTRL_CODE),
    .CTRL_MOVED(CTRL_MOVED), .CTRL_MOVED_UP(CTRL_MOVED_UP), .LOAD(load), .LOAD_CODE(load_code),
    .MOVE_UP(move_up), .MOVE_DOWN(move_down), .TAKE(take), .GIVE(give), .CODE(CODE), .OWNER(owner),
    .FINE_UP(fine_up), .FINE_DOWN(fine_down), .IN_FLIGHT(in_flight)
  );

  saturation_timer timer (
    .CLK(CLK), .LCLK_FLAG(LCLK_FLAG), .RESET_B(RESET_B), .OWNER(owner), .PASS(pass), .UP_L(UP_L),
    .COUNT(COUNT), .CODE(CODE), .IN_FLIGHT(in_flight), .FIRE(fire)
  );

  capture_flops capture (
    .CLK(CLK), .CCLK(CCLK), .LCLK_FLAG(LCLK_FLAG), .RESET_B(RESET_B), .PASS(pass), .UP(UP),
    .CARRY(CARRY), .BORROW(BORROW), .MOVED(fine_up | fine_down), .LOCKED(LOCKED), .TAKE(taking), .RUN(RUN),
    .UP_Q(UP_Q), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q), .LOCKED_Q(LOCKED_Q), .RUN_Q(RUN_Q)
  );

  // segment outputs
  assign SEG_C = EN_Q ? (force_on ? 4'b1111 : CODE[11:8]) : 4'b0000;
  assign SEG_M = EN_Q ? (force_on ? 4'b1111 : CODE[7:4]) : 4'b0000;
  assign SEG_F = EN_Q ? (force_on ? 4'b1111 : CODE[3:0]) : 4'b0000;
  assign SEG_Q = EN_Q ? (force_on ? 5'b11111 : COUNT) : 5'b00000;
  // The proportional segment takes the comparator's UP through its driver's
  // first gate only, so it acts within the period of the decision.
  assign SEG_P = EN_Q & (UP | force_on);
endmodule


// The footer is on while EN is high and the engine owns the gate register.
// After it turns on, the engine stays in reset with its outputs isolated for
// POWER_UP CLK periods, which stands in for the virtual ground's settling
// until the footer's transistor-level run gives it. On the way down the
// isolation closes one CLK period before the footer opens.
module footer_control #(
  parameter POWER_UP = 2
) (
  input      CLK,
  input      LCLK_FLAG,
  input      RESET_B,
  input      EN_Q,
  input      OWNER,
  input      LOCKED,
  input      UP_L,
  input      IDLE,
  input      FIRE,
  input      GIVE,
  output reg FOOTER_ON,
  output     AWAKE,
  output reg RETAINED,
  output reg REACQUIRE,
  output reg CHARGED
);
  reg  [POWER_UP-1:0] powered;
  wire [POWER_UP:0]   chain = {powered, FOOTER_ON};
  wire                wanted = EN_Q & !OWNER;

  assign AWAKE = powered[POWER_UP-1];

  wire                footer_next = wanted | AWAKE;
  wire [POWER_UP-1:0] powered_next = wanted ? chain[POWER_UP-1:0] : {POWER_UP{1'b0}};
  // A code that the engine has locked once is kept over EN low, and a start
  // with it skips the search. The saturation timer's re-acquisition skips
  // the charge as well.
  wire                retained_next = RETAINED | LOCKED;
  wire                reacquire_next = EN_Q & !(LCLK_FLAG & GIVE) & (REACQUIRE | (LCLK_FLAG & FIRE));
  wire                charged_next = EN_Q & !OWNER & (CHARGED | (FOOTER_ON & IDLE & !REACQUIRE & !UP_L));

  wire control_clock;
  clock_gate gate (.CLK(CLK), .ENABLE({footer_next, powered_next, retained_next, reacquire_next, charged_next}
                                      != {FOOTER_ON, powered, RETAINED, REACQUIRE, CHARGED}), .GCLK(control_clock));

  always @(posedge control_clock or negedge RESET_B)
    if (!RESET_B) begin
      FOOTER_ON <= 1'b0;
      powered <= {POWER_UP{1'b0}};
      RETAINED <= 1'b0;
      REACQUIRE <= 1'b0;
      CHARGED <= 1'b0;
    end else begin
      FOOTER_ON <= footer_next;
      powered <= powered_next;
      RETAINED <= retained_next;
      REACQUIRE <= reacquire_next;
      CHARGED <= charged_next;
    end
endmodule


// The gate register holds the code in both owners' hands. The engine loads
// whole codes, fine moves included, and the controller tells which fine move
// its code makes, so the register itself holds no step or compare.
module gate_register (
  input             CLK,
  input             LCLK_FLAG,
  input             RESET_B,
  input             PASS,
  input      [11:0] CTRL_CODE,
  input             CTRL_MOVED,
  input             CTRL_MOVED_UP,
  input             LOAD,
  input      [11:0] LOAD_CODE,
  input             MOVE_UP,
  input             MOVE_DOWN,
  input             TAKE,
  input             GIVE,
  output reg [11:0] CODE,
  output reg        OWNER,
  output            FINE_UP,
  output            FINE_DOWN,
  output            IN_FLIGHT
);
  wire load_ctrl = OWNER & PASS & CTRL_MOVED;
  wire owner_next = TAKE ? 1'b0 : GIVE ? 1'b1 : OWNER;

  assign FINE_UP = OWNER ? load_ctrl & CTRL_MOVED_UP : MOVE_UP;
  assign FINE_DOWN = OWNER ? load_ctrl & !CTRL_MOVED_UP : MOVE_DOWN;
  assign IN_FLIGHT = OWNER & CTRL_MOVED;

  // The code is clocked only on a load or a move, and the owner flip-flop
  // only when it changes hands.
  wire code_clock, owner_clock;
  clock_gate code_gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (OWNER ? load_ctrl : LOAD)), .GCLK(code_clock));
  clock_gate owner_gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (owner_next != OWNER)), .GCLK(owner_clock));

  always @(posedge code_clock or negedge RESET_B)
    if (!RESET_B)
      CODE <= 12'd0;
    else
      CODE <= OWNER ? CTRL_CODE : LOAD_CODE;

  always @(posedge owner_clock or negedge RESET_B)
    if (!RESET_B)
      OWNER <= 1'b0;
    else
      OWNER <= owner_next;
endmodule


// CCLK edges since the decision last reversed, while the controller owns the
// gate register. It fires at four when the count sits at the rail that it is
// pushing and no controller move waits to be loaded, but never at a full
// code at 31 or an empty code at 0. It fires only on a CCLK edge, where the
// hd controller's MOVED has settled.
module saturation_timer (
  input        CLK,
  input        LCLK_FLAG,
  input        RESET_B,
  input        OWNER,
  input        PASS,
  input        UP_L,
  input  [4:0] COUNT,
  input [11:0] CODE,
  input        IN_FLIGHT,
  output       FIRE
);
  reg [2:0] saturated;
  reg       up_last;

  // The reversal flip-flop takes UP_L rather than the comparator's UP, whose
  // decision comes too late in the period at ss and sf_cold for one more
  // gate path. Each bank is a thermometer, full when its top bit is set and
  // empty when its bottom bit is clear.
  wire reversal = UP_L != up_last;
  wire at_rail = (COUNT == 5'd31 && UP_L) || (COUNT == 5'd0 && !UP_L);
  wire full = CODE[11] & CODE[7] & CODE[3];
  wire empty = !(CODE[8] | CODE[4] | CODE[0]);
  wire dropout = full && COUNT == 5'd31 && UP_L;
  wire bottom = empty && COUNT == 5'd0 && !UP_L;

  assign FIRE = OWNER && PASS && saturated == 3'd4 && at_rail && !IN_FLIGHT && !dropout && !bottom;

  wire [2:0] saturated_next = !OWNER || reversal || FIRE ? 3'd0
                            : PASS && saturated != 3'd4 ? saturated + 3'd1 : saturated;
  wire timer_clock, reversal_clock;
  clock_gate gate (.CLK(CLK), .ENABLE(LCLK_FLAG & (saturated_next != saturated)), .GCLK(timer_clock));
  clock_gate reversal_gate (.CLK(CLK), .ENABLE(LCLK_FLAG & reversal), .GCLK(reversal_clock));

  always @(posedge timer_clock or negedge RESET_B)
    if (!RESET_B)
      saturated <= 3'd0;
    else
      saturated <= saturated_next;

  always @(posedge reversal_clock or negedge RESET_B)
    if (!RESET_B)
      up_last <= 1'b0;
    else
      up_last <= UP_L;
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

  // The divider and since are clocked only on the edges where they change,
  // and with N = 1 the divider and skip never do.
  wire divider_clock, since_clock, pass_clock;
  clock_gate divider_gate (.CLK(CLK), .ENABLE({divider_next, !lclk_next} != {divider, skip}),
                           .GCLK(divider_clock));
  clock_gate since_gate (.CLK(CLK), .ENABLE(since_next != since), .GCLK(since_clock));
  // PASS's gate opens wherever PASS may rise or must fall, and never reads
  // the hd replica's DONE, which arrives at any phase of CLK.
  clock_gate pass_gate (.CLK(CLK), .ENABLE(PASS | (EN_Q & lclk_next & (!RUN_Q | since_next == 3'd7))),
                        .GCLK(pass_clock));

  always @(posedge divider_clock or negedge RESET_B)
    if (!RESET_B) begin
      divider <= 3'd0;
      skip <= 1'b0;
    end else begin
      divider <= divider_next;
      skip <= !lclk_next;
    end

  always @(posedge since_clock or negedge RESET_B)
    if (!RESET_B)
      since <= 3'd0;
    else
      since <= since_next;

  always @(posedge pass_clock or negedge RESET_B)
    if (!RESET_B)
      PASS <= 1'b0;
    else
      PASS <= pass_next;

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
  input      TAKE,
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
  // The engine takes the register back on a CCLK edge, and LOCKED_Q is
  // captured low there, so the controller drops RUN even where the engine
  // locks again within one CCLK period.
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
      LOCKED_Q <= LOCKED & !TAKE;
      RUN_Q <= RUN;
    end
endmodule


// The engine sits in the gated domain. UP is the decision captured on LCLK,
// one LCLK period after the comparator fired, and every count of the engine
// is in LCLK periods. It comes out of reset idle and goes on with the charge
// that the always-on part began, past it where that charge has already
// ended, or to the fine loop where the saturation timer asked for a
// re-acquisition.
module acquisition_engine #(
  parameter TRIAL = 3,
  parameter FINE_PERIOD = 2,
  parameter STEP_BACK = 1
) (
  input             CLK,
  input             LCLK_FLAG,
  input             RESET_B,
  input             EN_Q,
  input             RETAINED,
  input             REACQUIRE,
  input             CHARGED,
  input             UP,
  input      [4:0]  COUNT,
  input             CARRY,
  input             BORROW,
  input      [11:0] CODE,
  output            LOCKED,
  output            FORCE_ON,
  output            HOLD,
  output            HOLD_HIGH,
  output            FREEZE,
  output            IDLE,
  output            BOUNDARY,
  output            LOAD,
  output     [11:0] LOAD_CODE,
  output            MOVE_UP,
  output            MOVE_DOWN
);
  `include "code_step.vh"

  localparam IDLE_STATE = 3'd0, CHARGE = 3'd1, SEARCH = 3'd2, FINE = 3'd3,
             BACK = 3'd4, TRACK = 3'd5, LOCK = 3'd6;

  reg [2:0]  state, next_state;
  reg [3:0]  timer, next_timer;
  reg [1:0]  bank, next_bank;
  reg [2:0]  level, next_level;
  reg        run_up, next_run_up, moved, next_moved;
  reg [3:0]  run_length, next_run_length;
  reg        search_load, step_up, step_down, charge_done;
  reg [11:0] search_code;

  // A count of 26 or more with a low decision, or 5 or less with a high one,
  // asks for no move and counts as in band. With the proportional segment the
  // count can rest on 26 for good, and the lock would then never come.
  wire        in_band = !CARRY && !BORROW;
  wire        dropout = CODE == 12'hfff && COUNT == 5'd31 && UP;
  wire        empty = CODE == 12'h000 && COUNT == 5'd0 && !UP;
  wire [11:0] up_code = code_up(CODE);
  wire [11:0] down_code = code_down(CODE);
  wire        can_up = up_code != CODE;
  wire        can_down = down_code != CODE;
  wire        can_move = UP ? can_up : can_down;

  // A fine move is a load of the next code up or down, which the gate
  // register takes with its move by 16.
  assign MOVE_UP = step_up & can_up;
  assign MOVE_DOWN = step_down & can_down;
  assign LOAD = search_load | MOVE_UP | MOVE_DOWN;
  assign LOAD_CODE = MOVE_UP ? up_code : MOVE_DOWN ? down_code : search_code;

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
    search_load = 1'b0;
    search_code = CODE;
    step_up = 1'b0;
    step_down = 1'b0;
    charge_done = 1'b0;

    if (!EN_Q)
      next_state = IDLE_STATE;
    else case (state)
      IDLE_STATE:
        if (REACQUIRE || CHARGED)
          charge_done = 1'b1;
        else begin
          next_state = CHARGE;
          next_timer = 4'd0;
        end

      // every segment on until the first high decision or 16 periods
      CHARGE:
        if (!UP)
          charge_done = 1'b1;
        else if (timer == 4'd15) begin
          next_state = LOCK;
          search_load = 1'b1;
          search_code = 12'hfff;
        end else
          next_timer = timer + 4'd1;

      // binary search of one bank: 2, then 1 or 3, then 4 where needed
      SEARCH:
        if (timer != TRIAL - 1)
          next_timer = timer + 4'd1;
        else begin
          next_timer = 4'd0;
          search_load = 1'b1;
          if (UP && (level == 3'd2 || level == 3'd3)) begin
            next_level = level + 3'd1;
            search_code = with_field(CODE, bank, thermometer(level + 3'd1));
          end else if (!UP && level == 3'd2) begin
            next_level = 3'd1;
            search_code = with_field(CODE, bank, thermometer(3'd1));
          end else begin
            // keep the highest level judged below
            search_code = with_field(CODE, bank, thermometer(UP ? level : level - 3'd1));
            if (bank == 2'd2)
              next_state = FINE;
            else begin
              next_bank = bank + 2'd1;
              next_level = 3'd2;
              search_code = with_field(search_code, bank + 2'd1, thermometer(3'd2));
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
              step_up = UP;
              step_down = !UP;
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
        step_up = !run_up;
        step_down = run_up;
        next_run_length = run_length - 4'd1;
        if (run_length == 4'd1 || !(run_up ? can_down : can_up))
          next_state = TRACK;
      end

      // quiver register free, fine moves on CARRY and BORROW at the LCLK rate
      TRACK: begin
        step_up = CARRY;
        step_down = BORROW;
        if (dropout || empty)
          next_state = LOCK;
        else if (!in_band)
          next_timer = 4'd0;
        else if (timer == 4'd15)
          next_state = LOCK;
        else
          next_timer = timer + 4'd1;
      end

      // the lock lasts until the footer turns the domain off or EN falls
      LOCK: ;

      default:
        next_state = IDLE_STATE;
    endcase

    // A re-acquisition and a start with a retained code go on in the fine
    // loop, and a first start searches.
    if (charge_done) begin
      next_timer = 4'd0;
      next_moved = 1'b0;
      next_run_length = 4'd0;
      if (REACQUIRE || RETAINED)
        next_state = FINE;
      else begin
        next_state = SEARCH;
        next_bank = 2'd0;
        next_level = 3'd2;
        search_load = 1'b1;
        search_code = {4'b0011, 8'h00};
      end
    end
  end

  // In lock and in idle the registers keep their values, so their clock stops.
  wire engine_clock;
  wire resting = (state == LOCK || state == IDLE_STATE) && next_state == state;
  clock_gate gate (.CLK(CLK), .ENABLE(LCLK_FLAG & !resting), .GCLK(engine_clock));

  always @(posedge engine_clock or negedge RESET_B)
    if (!RESET_B) begin
      state <= IDLE_STATE;
      timer <= 4'd0;
      bank <= 2'd0;
      level <= 3'd0;
      run_up <= 1'b0;
      moved <= 1'b0;
      run_length <= 4'd0;
    end else begin
      state <= next_state;
      timer <= next_timer;
      bank <= next_bank;
      level <= next_level;
      run_up <= next_run_up;
      moved <= next_moved;
      run_length <= next_run_length;
    end
endmodule
