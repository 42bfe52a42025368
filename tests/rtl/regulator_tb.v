`timescale 1ns/1ps

// Behavioural regulator around fast_control and controller: the switch array
// as per-Wq current tables, 1 nF, an ideal load, the comparator and the two replicas.
module regulator_tb;
  parameter TRIAL = 3;
  parameter FINE_PERIOD = 2;
  parameter STEP_BACK = 1;
  parameter POWER_UP = 2;

  `include "unit_currents.vh"

  localparam real VREF = 0.6;
  localparam real STEP_NS = 0.5;
  localparam real C_OUT_NF = 1.0;
  localparam real ARRAY_WQ = 344.75;
  localparam integer MAX_EVENTS = 64;
  localparam integer KIND_RESET_B = 0, KIND_EN = 1, KIND_LOAD_UA = 2, KIND_LOAD_WQ = 3,
                     KIND_RAMP_UA = 4, KIND_RAMP_WQ = 5, KIND_FORCE_ON = 6;

  // Clock nets of fast_control, in the order of the trace's clocks mask from
  // bit 0, and the flip-flops on each from the register declarations. The
  // last is the engine's.
  localparam integer CLOCK_NETS = 24;

  function [8*10:1] clock_name;
    input integer net;
    case (net)
      0: clock_name = "clk";
      1: clock_name = "footer";
      2: clock_name = "divider";
      3: clock_name = "since";
      4: clock_name = "pass";
      5: clock_name = "launch_0";
      6: clock_name = "launch_1";
      7: clock_name = "launch_2";
      8: clock_name = "launch_3";
      9: clock_name = "start";
      10: clock_name = "monitor";
      11: clock_name = "ratio";
      12: clock_name = "lclk";
      13: clock_name = "count_1";
      14: clock_name = "count_2";
      15: clock_name = "count_3";
      16: clock_name = "count_4";
      17: clock_name = "code";
      18: clock_name = "owner";
      19: clock_name = "timer";
      20: clock_name = "reversal";
      21: clock_name = "held";
      22: clock_name = "cclk";
      default: clock_name = "engine";
    endcase
  endfunction

  function integer flops_of;
    input integer net;
    case (net)
      1: flops_of = 4 + POWER_UP;
      2: flops_of = 4;
      3, 11, 19: flops_of = 3;
      10, 22: flops_of = 5;
      12, 21: flops_of = 2;
      17: flops_of = 12;
      23: flops_of = 18;
      default: flops_of = 1;
    endcase
  endfunction

  // comparator delay per corner, ns, from the comparator's delay row in signoff run
  real decision_delay [0:4];
  initial begin
    decision_delay[0] = 19.59;
    decision_delay[1] = 33.28;
    decision_delay[2] = 11.16;
    decision_delay[3] = 36.05;
    decision_delay[4] = 22.81;
  end

  // stimulus
  reg [8*64:1] stimulus_file, trace_file;
  reg [8*16:1] word, corner_name, kind_name;
  integer      corner, cclk_every, seed, stop_ns;
  real         offset_mv, replica_ns, done_phase_ns;
  integer      event_count;
  integer      event_time [0:MAX_EVENTS-1];
  integer      event_kind [0:MAX_EVENTS-1];
  real         event_value [0:MAX_EVENTS-1];
  integer      event_duration [0:MAX_EVENTS-1];
  integer      fd, tf, status, t, duration;
  real         value;
  reg          ready = 1'b0;
  real         vout = 0.0, vmin = 0.0, vmax = 0.0, load_ua = 0.0, ramp_from = 0.0, ramp_to = 0.0;

  // block and bench signals
  reg         CLK = 1'b1;
  reg         RESET_B = 1'b0;
  reg         EN = 1'b0;
  reg         UP = 1'b0;
  reg         force_on = 1'b0;
  reg         REPLICA_END = 1'b0;
  wire        DONE, LCLK, CCLK, RUN, LOCKED, UP_Q, CARRY_Q, BORROW_Q, LOCKED_Q, RUN_Q, SEG_P, REPLICA_START;
  wire        ctrl_moved, ctrl_moved_up;
  wire [3:0]  SEG_C, SEG_M, SEG_F;
  wire [4:0]  SEG_Q;
  wire [11:0] CODE, ctrl_code;

  fast_control #(.TRIAL(TRIAL), .FINE_PERIOD(FINE_PERIOD), .STEP_BACK(STEP_BACK), .POWER_UP(POWER_UP)) dut (
    .CLK(CLK), .RESET_B(RESET_B), .EN(EN), .UP(UP), .DONE(DONE), .RUN(RUN), .CTRL_CODE(ctrl_code),
    .CTRL_MOVED(ctrl_moved), .CTRL_MOVED_UP(ctrl_moved_up), .REPLICA_END(REPLICA_END), .SEG_C(SEG_C),
    .SEG_M(SEG_M), .SEG_F(SEG_F), .SEG_Q(SEG_Q), .SEG_P(SEG_P), .CODE(CODE), .LCLK(LCLK), .CCLK(CCLK),
    .REPLICA_START(REPLICA_START), .UP_Q(UP_Q), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q), .LOCKED_Q(LOCKED_Q),
    .RUN_Q(RUN_Q), .LOCKED(LOCKED)
  );

  controller ctrl (
    .CCLK(CCLK), .RESET_B(RESET_B), .CARRY_Q(CARRY_Q), .BORROW_Q(BORROW_Q),
    .LOCKED_Q(LOCKED_Q), .CODE_IN(CODE), .CODE(ctrl_code), .RUN(RUN), .MOVED(ctrl_moved),
    .MOVED_UP(ctrl_moved_up)
  );

  // always-on signals that the monitors and the trace read
  wire        footer_on = dut.always_on.footer_on;
  wire        awake = dut.always_on.awake;
  wire        owner = dut.always_on.owner;
  wire        lclk_flag = dut.always_on.LCLK_FLAG;
  wire        pass = dut.always_on.pass;
  wire [4:0]  count = dut.always_on.COUNT;
  wire [2:0]  ratio = dut.always_on.ratio;

  // read the stimulus
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("trace=%s", trace_file)) begin
      $display("ERROR give +stimulus=FILE and +trace=FILE");
      $finish;
    end
    fd = $fopen(stimulus_file, "r");
    if (fd == 0) begin
      $display("ERROR cannot open the stimulus %0s", stimulus_file);
      $finish;
    end
    status = $fscanf(fd, "corner %s\n", corner_name);
    status = status + $fscanf(fd, "cclk_every %d\n", cclk_every);
    status = status + $fscanf(fd, "replica_ns %f\n", replica_ns);
    status = status + $fscanf(fd, "done_phase_ns %f\n", done_phase_ns);
    status = status + $fscanf(fd, "seed %d\n", seed);
    status = status + $fscanf(fd, "offset_mv %f\n", offset_mv);
    status = status + $fscanf(fd, "stop_ns %d\n", stop_ns);
    if (status != 7) begin
      $display("ERROR the stimulus header does not read as corner, cclk_every, replica_ns, done_phase_ns, seed, offset_mv, stop_ns");
      $finish;
    end
    case (corner_name)
      "tt": corner = 0;
      "ss": corner = 1;
      "ff_hot": corner = 2;
      "sf_cold": corner = 3;
      "fs_hot": corner = 4;
      default: begin
        $display("ERROR unknown corner %0s", corner_name);
        $finish;
      end
    endcase
    if (cclk_every != 0 && (cclk_every < 2 || cclk_every > 15)) begin
      $display("ERROR cclk_every %0d is neither 0 nor 2 to 15", cclk_every);
      $finish;
    end
    if (replica_ns <= 0.0 || replica_ns >= 1400.0 || done_phase_ns <= 0.0 || done_phase_ns >= 100.0) begin
      $display("ERROR replica_ns %f is not within 0 to 1400 ns or done_phase_ns %f not within one period",
               replica_ns, done_phase_ns);
      $finish;
    end
    event_count = 0;
    begin : reading
      forever begin
        status = $fscanf(fd, "%s", word);
        if (status != 1) begin
          $display("ERROR the stimulus ends without its end line");
          $finish;
        end
        if (word == "end")
          disable reading;
        if (word != "at" || event_count == MAX_EVENTS) begin
          $display("ERROR stimulus line %0d does not read as an event", event_count + 1);
          $finish;
        end
        status = $fscanf(fd, "%d %s %f", t, kind_name, value);
        duration = 0;
        case (kind_name)
          "reset_b": event_kind[event_count] = KIND_RESET_B;
          "en": event_kind[event_count] = KIND_EN;
          "load_ua": event_kind[event_count] = KIND_LOAD_UA;
          "load_wq": event_kind[event_count] = KIND_LOAD_WQ;
          "ramp_ua": event_kind[event_count] = KIND_RAMP_UA;
          "ramp_wq": event_kind[event_count] = KIND_RAMP_WQ;
          "force_on": event_kind[event_count] = KIND_FORCE_ON;
          default: status = 0;
        endcase
        if (status == 3 && (kind_name == "ramp_ua" || kind_name == "ramp_wq"))
          status = status + $fscanf(fd, "%d", duration) - 1;
        if (status != 3 || t % 100 != 0 || duration % 100 != 0 || duration < 0
            || (event_count > 0 && t < event_time[event_count - 1])) begin
          $display("ERROR stimulus event %0d does not read as at T KIND VALUE [DURATION] in order", event_count + 1);
          $finish;
        end
        event_time[event_count] = t;
        event_value[event_count] = value;
        event_duration[event_count] = duration;
        event_count = event_count + 1;
      end
    end
    $fclose(fd);
    ready = 1'b1;
  end

  // clock: rising edges at multiples of 100 ns
  always #50 CLK = ~CLK;

  // comparator, firing on the rising edge and holding its decision to the next one
  reg decision;
  always @(posedge CLK) begin
    decision = vout < VREF + offset_mv * 1e-3;
    UP <= #(decision_delay[corner]) decision;
  end

  // hd replica: a transition launched on each CCLK edge arrives done_phase_ns
  // into the period before the drawn edge
  reg     launch = 1'b0, arrival = 1'b0;
  integer periods;
  assign DONE = launch == arrival;
  always @(posedge CCLK) begin
    periods = cclk_every != 0 ? cclk_every : 4 + ({$random(seed)} % 12);
    launch <= ~launch;
    arrival <= #((periods - 2) * 100.0 + done_phase_ns) ~launch;
  end

  // lvt replica of the count path
  always @(REPLICA_START)
    REPLICA_END <= #(replica_ns) REPLICA_START;

  // no pulse of LCLK or CCLK shorter than half a CLK period
  phase_monitor #(.NAME("LCLK")) lclk_phases (.CLOCK(LCLK), .RESET_B(RESET_B));
  phase_monitor #(.NAME("CCLK")) cclk_phases (.CLOCK(CCLK), .RESET_B(RESET_B));

  // switch array, 1 nF and load
  real    on_wq, off_wq, current;
  realtime ramp_start = 0.0, ramp_length = 0.0;

  function real per_wq;
    input integer which;
    input on;
    input real v;
    integer i, base;
    real x;
    begin
      x = v / UNIT_STEP_V;
      if (x < 0.0)
        x = 0.0;
      i = $rtoi(x);
      if (i > UNIT_POINTS - 2)
        i = UNIT_POINTS - 2;
      x = x - i;
      base = which * UNIT_POINTS + i;
      if (on)
        per_wq = unit_on[base] * (1.0 - x) + unit_on[base + 1] * x;
      else
        per_wq = unit_off[base] * (1.0 - x) + unit_off[base + 1] * x;
    end
  endfunction

  function real segments_on;
    input [3:0] c, m, f;
    input [4:0] q;
    input       p;
    integer k;
    begin
      segments_on = p;
      for (k = 0; k < 4; k = k + 1)
        segments_on = segments_on + 64.0 * c[k] + 16.0 * m[k] + 4.0 * f[k];
      for (k = 0; k < 5; k = k + 1)
        segments_on = segments_on + 0.25 * (1 << k) * q[k];
    end
  endfunction

  function real array_current;
    input real v;
    begin
      on_wq = force_on ? ARRAY_WQ : segments_on(SEG_C, SEG_M, SEG_F, SEG_Q, SEG_P);
      off_wq = ARRAY_WQ - on_wq;
      array_current = on_wq * per_wq(corner, 1'b1, v) + off_wq * per_wq(corner, 1'b0, v);
    end
  endfunction

  always #(STEP_NS) begin
    if (ramp_length > 0.0)
      load_ua = $realtime >= ramp_start + ramp_length ? ramp_to
              : ramp_from + (ramp_to - ramp_from) * ($realtime - ramp_start) / ramp_length;
    current = array_current(vout);
    vout = vout + (current - load_ua) * 1e-6 * STEP_NS / C_OUT_NF;
    // an ideal load would pull VOUT below ground with every switch off
    if (vout < 0.0)
      vout = 0.0;
    if (vout < vmin)
      vmin = vout;
    if (vout > vmax)
      vmax = vout;
  end

  // events
  integer next_event;
  real    unit_load;
  initial begin
    wait (ready);
    unit_load = per_wq(corner, 1'b1, VREF);
    for (next_event = 0; next_event < event_count; next_event = next_event + 1) begin
      if (event_time[next_event] > $time)
        #(event_time[next_event] - $time);
      value = event_value[next_event];
      case (event_kind[next_event])
        KIND_RESET_B: RESET_B <= #25 value != 0.0;
        KIND_EN: EN <= #25 value != 0.0;
        KIND_FORCE_ON: force_on <= #25 value != 0.0;
        KIND_LOAD_UA, KIND_LOAD_WQ: begin
          ramp_length = 0.0;
          load_ua = event_kind[next_event] == KIND_LOAD_WQ ? value * unit_load : value;
        end
        default: begin
          ramp_from = load_ua;
          ramp_to = event_kind[next_event] == KIND_RAMP_WQ ? value * unit_load : value;
          ramp_start = $realtime;
          ramp_length = event_duration[next_event];
          if (ramp_length == 0.0)
            load_ua = ramp_to;
        end
      endcase
    end
  end

  // Ownership. While the engine owns the gate register it changes only as the
  // engine asks, and while the controller owns it only to the controller's code
  // on a CCLK edge. A fine move marked for the quiver register's move by 16 is
  // one step of code_step.vh, and every move of the controller is marked.
  `include "code_step.vh"
  reg [11:0] expected_code, code_before;
  reg        engine_owned, marked_up, marked_down;
  always @(posedge CLK) begin
    engine_owned = !owner;
    code_before = CODE;
    marked_up = lclk_flag && dut.always_on.fine_up;
    marked_down = lclk_flag && dut.always_on.fine_down;
    if (!lclk_flag)
      expected_code = CODE;
    else if (engine_owned)
      expected_code = dut.always_on.load ? dut.always_on.load_code : CODE;
    else
      expected_code = pass ? ctrl_code : CODE;
    #0.05;
    if (RESET_B && CODE !== expected_code)
      $display("ERROR at %0d ns the gate register took %03h where the %0s asked for %03h", $rtoi($realtime),
               CODE, engine_owned ? "engine" : "controller", expected_code);
    if (RESET_B && ((marked_up && CODE !== code_up(code_before)) || (marked_down && CODE !== code_down(code_before))
                    || (!engine_owned && CODE !== code_before && !marked_up && !marked_down)))
      $display("ERROR at %0d ns the gate register went from %03h to %03h with the fine move marked %b up and %b down",
               $rtoi($realtime), code_before, CODE, marked_up, marked_down);
    if (!thermometers(CODE) || !thermometers(ctrl_code))
      $display("ERROR at %0d ns a code is no set of thermometers: %03h and %03h", $rtoi($realtime), CODE, ctrl_code);
  end

  function thermometers;
    input [11:0] code;
    integer bank;
    begin
      thermometers = 1'b1;
      for (bank = 0; bank < 3; bank = bank + 1)
        case (code[4 * bank +: 4])
          4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111: ;
          default: thermometers = 1'b0;
        endcase
    end
  endfunction

  // Lost supply. While the footer is off the engine's flip-flops, its clock
  // gate's latch and its outputs are unknown. In the first CLK period with the
  // footer on, a reset that is low clears the flip-flops, which a brief high
  // pulse forced onto the engine's RESET_B lets the RTL's own reset branch do,
  // since an edge-triggered model has no level-sensitive reset. A reset that is
  // high there leaves them unknown.
  reg supply_lost = 1'b1;
  always @(footer_on)
    if (footer_on !== 1'b1) begin
      supply_lost = 1'b1;
      force dut.engine_out = 22'bx;
      force dut.engine.state = 3'bx;
      force dut.engine.timer = 4'bx;
      force dut.engine.bank = 2'bx;
      force dut.engine.level = 3'bx;
      force dut.engine.run_up = 1'bx;
      force dut.engine.moved = 1'bx;
      force dut.engine.run_length = 4'bx;
      force dut.engine.gate.enable_latched = 1'bx;
    end

  always @(posedge CLK) begin
    #1;
    if (supply_lost && footer_on === 1'b1) begin
      supply_lost = 1'b0;
      release dut.engine.state;
      release dut.engine.timer;
      release dut.engine.bank;
      release dut.engine.level;
      release dut.engine.run_up;
      release dut.engine.moved;
      release dut.engine.run_length;
      release dut.engine.gate.enable_latched;
      if (dut.engine_reset_b === 1'b0) begin
        force dut.engine_reset_b = 1'b1;
        #0.001;
        release dut.engine_reset_b;
      end
      release dut.engine_out;
    end
  end

  // The engine's flip-flops are known whenever its isolation is open.
  always @(posedge CLK) begin
    #0.05;
    if (awake === 1'b1 && ^{dut.engine.state, dut.engine.timer, dut.engine.bank, dut.engine.level,
                           dut.engine.run_up, dut.engine.moved, dut.engine.run_length} === 1'bx)
      $display("ERROR at %0d ns the engine's isolation is open with unknown flip-flops", $rtoi($realtime));
  end

  // every register of the always-on part
`define ALWAYS_ON_REGISTERS \
  dut.always_on.EN_Q, footer_on, dut.always_on.footer.powered, dut.always_on.RETAINED, dut.always_on.REACQUIRE, \
  dut.always_on.CHARGED, dut.always_on.pacer.divider, dut.always_on.pacer.skip, pass, dut.always_on.pacer.since, \
  dut.always_on.pacer.launches, REPLICA_START, dut.always_on.pacer.end_first, dut.always_on.pacer.end_second, \
  dut.always_on.pacer.elapsed, dut.always_on.pacer.ratio_code, dut.always_on.UP_L, count, CODE, owner, \
  dut.always_on.timer.saturated, dut.always_on.timer.up_last, dut.always_on.capture.carry_held, \
  dut.always_on.capture.borrow_held, UP_Q, CARRY_Q, BORROW_Q, LOCKED_Q, RUN_Q

  // No X in an always-on register or a segment output once RESET_B is high.
  always @(posedge CLK) begin
    #0.05;
    if (RESET_B && ^{`ALWAYS_ON_REGISTERS, LOCKED, SEG_C, SEG_M, SEG_F, SEG_Q, SEG_P, LCLK, CCLK} === 1'bx)
      $display("ERROR at %0d ns an X reached the always-on registers or the segments", $rtoi($realtime));
  end

  // reset clears every register
  always @(posedge CLK)
    if (!RESET_B && {`ALWAYS_ON_REGISTERS, ctrl_code, RUN
`ifndef MAPPED_CONTROLLER
                     , ctrl.skip, ctrl.MOVED_UP
`endif
                     } !== 0)
      $display("ERROR at %0d ns a register is not clear with RESET_B low", $rtoi($realtime));

  // clock nets that pulse on this CLK edge, and the flip-flops on them
  reg [CLOCK_NETS-1:0] clocks;
  integer              flops, net;
  always @(posedge CLK) begin
    #0.05;
    clocks = {dut.engine.engine_clock, CCLK, dut.always_on.capture.held_clock, dut.always_on.timer.reversal_clock,
              dut.always_on.timer.timer_clock, dut.always_on.gates.owner_clock, dut.always_on.gates.code_clock,
              dut.always_on.quiver.bit_clock,
              LCLK, dut.always_on.pacer.ratio_clock, dut.always_on.pacer.monitor_clock,
              dut.always_on.pacer.launch_clock_start, dut.always_on.pacer.launch_clock,
              dut.always_on.pacer.pass_clock, dut.always_on.pacer.since_clock, dut.always_on.pacer.divider_clock,
              dut.always_on.footer.control_clock, CLK};
    flops = 0;
    for (net = 0; net < CLOCK_NETS; net = net + 1)
      if (clocks[net] === 1'b1)
        flops = flops + flops_of(net);
      else
        clocks[net] = 1'b0;
  end

  // trace, one line per rising CLK edge
  reg [8*7:1] state_name;
  real        period_load;
  integer     listed;
  initial begin
    wait (ready);
    tf = $fopen(trace_file, "w");
    if (tf == 0) begin
      $display("ERROR cannot write the trace %0s", trace_file);
      $finish;
    end
    $fdisplay(tf, "P corner %0s", corner_name);
    $fdisplay(tf, "P wq_um %.3f", UNIT_WQ_UM);
    $fdisplay(tf, "P l_um %.3f", UNIT_L_UM);
    $fdisplay(tf, "P cclk_every %0d", cclk_every);
    $fdisplay(tf, "P replica_ns %.3f", replica_ns);
    $fdisplay(tf, "P done_phase_ns %.3f", done_phase_ns);
    $fdisplay(tf, "P seed %0d", seed);
    $fdisplay(tf, "P offset_mv %.3f", offset_mv);
    $fdisplay(tf, "P trial %0d", TRIAL);
    $fdisplay(tf, "P fine_period %0d", FINE_PERIOD);
    $fdisplay(tf, "P step_back %0d", STEP_BACK);
    $fdisplay(tf, "P unit_ua %.4f", per_wq(corner, 1'b1, VREF));
    $fdisplay(tf, "P power_up %0d", POWER_UP);
    $fwrite(tf, "P clock_nets ");
    for (listed = 0; listed < CLOCK_NETS; listed = listed + 1)
      $fwrite(tf, "%0s:%0d%0s", clock_name(listed), flops_of(listed), listed == CLOCK_NETS - 1 ? "\n" : ",");
  end

  always @(posedge CLK) begin
    period_load = load_ua;
    #0.1;
    if (footer_on !== 1'b1)
      state_name = "off";
    else if (awake !== 1'b1)
      state_name = "hold";
    else case (dut.engine.state)
      3'd0: state_name = "idle";
      3'd1: state_name = "charge";
      3'd2: state_name = "search";
      3'd3: state_name = "fine";
      3'd4: state_name = "back";
      3'd5: state_name = "track";
      3'd6: state_name = "lock";
      default: state_name = "x";
    endcase
    $fdisplay(tf, "E %0d %.3f %.3f %.3f %.2f %.2f %0d %0d %0d %0d %03h %03h %0d %0d %0d %0d %0d %0d %0d %0d %0d %h %0s",
              $rtoi($realtime - 0.1), vout * 1e3, vmin * 1e3, vmax * 1e3, period_load,
              array_current(VREF), EN, RESET_B, UP, count, CODE, ctrl_code,
              owner, RUN, LOCKED, CCLK, LCLK, ratio, flops, footer_on, awake, clocks, state_name);
    vmin = vout;
    vmax = vout;
    if ($realtime >= stop_ns) begin
      $fdisplay(tf, "END %0d", stop_ns);
      $fclose(tf);
      $finish;
    end
  end
endmodule


module phase_monitor #(
  parameter NAME = "LCLK"
) (
  input CLOCK,
  input RESET_B
);
  realtime rise = 0.0, fall = 0.0;
  always @(CLOCK)
    if (RESET_B) begin
      if (CLOCK ? $realtime - fall < 49.999 : $realtime - rise < 49.999)
        $display("ERROR at %0.3f ns %0s %0s after a %0s phase of %0.3f ns", $realtime, NAME, CLOCK ? "rises" : "falls",
                 CLOCK ? "low" : "high", $realtime - (CLOCK ? fall : rise));
      if (CLOCK)
        rise = $realtime;
      else
        fall = $realtime;
    end
endmodule
