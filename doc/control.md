# Control logic

The regulator's control runs at three rates. rtl/fast_control.v holds everything that acts near the 10 MHz CLK and will be drawn in own lvt cells: the pacer, the quiver register, the acquisition engine, the gate register with its owner flip-flop, the capture flip-flops and the saturation timer. Its registers run on LCLK, which the pacer passes on every Nth CLK edge, where N comes from a replica of the lvt count path. The module has two power domains. The acquisition engine sits behind an NMOS footer and is powered only while it acquires, and everything else is always on (section Power domains). rtl/controller.v is the sky130_fd_sc_hd controller on CCLK, which holds the coarse, medium and fine codes in steady state. Both follow the plan (architecture, sections Why the controller has a pacer, Quiver register, Acquisition engine, Gate register, capture flip-flops and hand-over, Controller, and Leakage at ff_hot), and rtl/code_step.vh gives both the same fine step.

So far the two modules are RTL only. We run them in Icarus Verilog against a behavioural regulator (tests/rtl/regulator_tb.v). Layout, the lvt cells and both replicas come later and stay in signoff/pending.

## Ports

fast_control

| Port | Direction | Description |
|---|---|---|
| CLK | input | 10 MHz clock, to the pacer and the enable flip-flop |
| RESET_B | input | low clears every register |
| EN | input | enable, taken through one flip-flop on CLK |
| UP | input | the comparator's decision, high when VOUT is below VREF, fired on the rising CLK edge and held until the next decision |
| DONE | input | the hd replica's completion, high once the transition launched on the last CCLK edge has arrived |
| RUN | input | the controller's RUN |
| CTRL_CODE[11:0] | input | the controller's code, coarse, medium and fine |
| CTRL_MOVED | input | the controller's code makes a fine move that the gate register has not loaded yet |
| CTRL_MOVED_UP | input | that move is up, and down when low |
| REPLICA_END | input | the end of the lvt replica of the count path |
| SEG_C[3:0], SEG_M[3:0], SEG_F[3:0] | output | coarse, medium and fine segments on, to the gate drivers that turn them into G_C0..G_C3, G_M0..G_M3 and G_F0..G_F3 |
| SEG_Q[4:0] | output | quivering segments on, SEG_Q[0] the Wq/4 segment |
| SEG_P | output | the proportional segment on, UP gated by the enable only |
| CODE[11:0] | output | the gate register's code, read by the controller at hand-over |
| LCLK | output | the lvt logic's clock |
| CCLK | output | the controller's clock |
| REPLICA_START | output | toggles to launch the lvt replica |
| UP_Q, CARRY_Q, BORROW_Q, LOCKED_Q, RUN_Q | output | the capture flip-flops on CCLK |
| LOCKED | output | the engine has finished its acquisition |

controller

| Port | Direction | Description |
|---|---|---|
| CCLK | input | clock from the pacer |
| RESET_B | input | low clears every register |
| CARRY_Q, BORROW_Q, LOCKED_Q | input | captured requests and lock |
| CODE_IN[11:0] | input | the gate register's code |
| CODE[11:0] | output | coarse, medium and fine thermometer registers |
| RUN | output | the controller runs the code |
| MOVED | output | the code made a fine move on the last CCLK edge, which the gate register loads on the next one |
| MOVED_UP | output | the direction of the last fine move, up when high |

Each bank is a 4-bit thermometer that fills from bit 0. A code is written as three hex digits in the tests and the trace, so 017 is no coarse segment, one medium and three fine. UP_Q is captured as the plan asks, but the controller's rules do not read it.

## Power domains

fast_control instantiates two modules. always_on holds the enable flip-flop, the footer's control, the pacer, the quiver register, the gate register with its owner flip-flop, the saturation timer, the capture flip-flops, the isolation gates and the segment outputs. acquisition_engine holds the engine's state machine, its search and fine loop, and the fine steps of rtl/code_step.vh. The engine's cells will sit on a virtual ground that an NMOS footer of lvt_footer cells switches to VSS, so while the footer is off the engine leaks only through the footer (the plan, section Leakage at ff_hot).

The footer is on while EN is high and the engine owns the gate register. It turns on for a first EN, a wake-up and a re-acquisition by the saturation timer, and it turns off once the controller owns the gate register or EN falls. The footer's control in always_on is one group of flip-flops on CLK behind a clock gate that opens only when one of them changes.

| Register | Function |
|---|---|
| FOOTER_ON | the footer's gate, set one CLK edge after EN_Q is high with the engine owning the gate register, and cleared one CLK edge after AWAKE falls |
| powered[POWER_UP-1:0] | FOOTER_ON shifted by POWER_UP CLK edges while the footer stays wanted; its last bit is AWAKE |
| RETAINED | the engine has locked once since reset, so a later start with the code kept goes to the fine loop |
| REACQUIRE | the saturation timer took the gate register back, so the engine starts in the fine loop without a charge |
| CHARGED | the charge that always_on started has ended at a high decision |

While AWAKE is low the engine is held in reset (ENGINE_RESET_B low) and its clock is stopped, and every signal from the engine into always_on passes an isolation gate that holds its idle value. On the way up the footer turns on, the engine stays in reset for POWER_UP = 2 CLK periods, and then its reset is released and its isolation opens on the same edge. Its clock starts on the edge after, so the release never races a clock edge. On the way down AWAKE falls first and the footer turns off one CLK period later. The engine keeps no code of its own. It reads the gate register's code, which always_on drives while the engine is off, so its view of the code is current when its isolation opens, and it can load the gate register only from then on.

POWER_UP stands for the virtual ground's settling and the flip-flops' reset after the footer turns on. It is an open figure until the footer's transistor-level run gives the settling time at every corner (yanlay:todo:engine_footer in signoff/pending).

| Engine output | Idle value with the footer off |
|---|---|
| LOCKED, FORCE_ON, HOLD, HOLD_HIGH, FREEZE | low |
| LOAD, LOAD_CODE[11:0], MOVE_UP, MOVE_DOWN | low |
| IDLE, BOUNDARY | high, so the pacer may change N on any edge while the engine is off |

The isolation gates are instances of isolate_low and isolate_high (rtl/isolation.v), which map to lvt_isolate_low and lvt_isolate_high. In both cells the enable cuts the only NMOS path that the floating input could open (logic cell datasheet), so an engine output that floats while the footer is off draws no crowbar current in always_on.

LOCKED at the port is the engine's isolated LOCKED or the owner flip-flop. The engine rests in lock only until its domain turns off, and from then on the controller's ownership stands for the lock, so the controller keeps RUN high in steady state.

The charge would cost the power-up hold at every start, so always_on starts it. From the moment the footer turns on for a first EN or a wake-up, and for as long as the engine is still idle after its reset, always_on turns every segment on through the same override at the gate drivers' inputs that the engine's charge uses. The first high decision ends it and sets CHARGED, and the engine then leaves idle past its own charge. If the decision is still low when the engine leaves idle, the engine goes on in its charge. The override is an AND of flip-flop outputs that never change on the same edge, so it cannot glitch when the engine takes the gate register back. A re-acquisition has no charge.

## Pacer

The pacer decides every clock edge one CLK period ahead. Two flags registered on CLK drive the clock gates, and each gate's latch is open only while CLK is low, so a flag that settles anywhere in the period moves a whole pulse and never cuts one short.

| Register | Clock | Function |
|---|---|---|
| divider[2:0] | CLK, when it changes | CLK edges since the last LCLK edge |
| skip | CLK, when it changes | low when the next CLK edge is an LCLK edge, so that the first edge after reset passes |
| PASS | CLK, where PASS may rise or must fall | the next LCLK edge is a CCLK edge |
| since[2:0] | CLK, when it changes | CLK edges since the last CCLK edge, up to 7 |
| launches[3:0] | LCLK, each bit only when it changes | LCLK edges since the last launch of the lvt replica |
| REPLICA_START | LCLK, one edge in 16 | toggles to launch the replica |
| end_first, end_second | CLK, while the replica runs | the two synchronizer flip-flops of REPLICA_END |
| elapsed[2:0] | CLK, while the replica runs | CLK edges since the launch |
| ratio_code[2:0] | CLK, when it changes | N, where 0 reads as 7 |

LCLK passes every Nth CLK edge. The replica is launched on the first LCLK edge after reset and then on one LCLK edge in sixteen. Its end passes two flip-flops, and the number of CLK edges it took gives N, which is 1 where the replica ends within the period of its launch. N resets to 7 and takes a new value only while the engine is idle, or on an LCLK edge that ends one of its trials or moves (the engine's BOUNDARY), so a trial never changes length halfway.

With N = 1 the divider and skip never change, so their clock stops. PASS's clock gate opens wherever PASS could rise, whatever DONE says, and while PASS is high. It does not read DONE, because DONE comes from the hd replica at any phase of CLK and could cut the gate's pulse short.

CCLK passes an LCLK edge once DONE has been seen high after the last CCLK edge, and with RUN_Q high no sooner than the eighth CLK edge after it. Every CCLK edge is therefore an LCLK edge. The same PASS flag drives CCLK's gate, the gate register's load of the controller's code and the quiver register's move by 16, so a fine move always reaches the gates together with its move by 16.

## Quiver register, gate register, capture flip-flops and saturation timer

The quiver register captures UP on each LCLK edge into UP_L and moves its count by UP_L on the next one, up on a low decision and down on a high one, stopping at 0 and 31. Count plus one and count minus one are computed during the period, so UP_L only steers the last mux. With LCLK at CLK the count moves two CLK periods after the comparator fired. CARRY is high while the count is 26 or more and UP_L is high, BORROW while it is 5 or less and UP_L is low. On the edge at which the gate register makes a fine move, the count also moves by 16 the other way. The engine holds the count on every edge that enters, stays in or leaves charge, search, fine and back, so the last move of a search or a step back brings no move by 16. Bit 0 of the count and UP_L see every LCLK edge, and bits 1 to 4 each have a clock gate that passes only the LCLK edges where that bit changes.

The proportional segment of one Wq follows UP through its own driver and is not part of the quiver register. With the segment on about half the time, the count sits two counts lower than it would without it, a shift of half a Wq (section Quiver loop). The CARRY and BORROW thresholds, the move by 16 and the saturation stay as the plan gives them.

The gate register holds the code for both owners and computes no step and no compare of its own. While the engine owns it, it takes the engine's loads, and the engine makes each fine move as a load of the next code up or down with MOVE_UP or MOVE_DOWN beside it. While the controller owns it, the controller's MOVED and MOVED_UP tell it that the controller's code makes a fine move and which way, and the register loads CTRL_CODE on the next CCLK edge. Either way MOVE_UP and MOVE_DOWN, or MOVED with its direction, give the quiver register its move by 16, so the move by 16 follows the code that the gate register takes. The code's flip-flops are clocked only on those loads, and the owner flip-flop only when it changes hands. The engine's steps and the controller's make no move past full or empty.

The owner flip-flop passes the register to the controller on the first CCLK edge at which the engine is locked, RUN is high and RUN_Q is still low, which is the edge after the controller loaded the code. A RUN left high from an earlier lock therefore never takes the register over. The register goes back to the engine when EN falls or the saturation timer fires. On that CCLK edge LOCKED_Q is captured low, so the controller drops RUN even where the engine locks again within one CCLK period, and the next hand-over can come.

We made two choices that the plan leaves open.

- A CARRY or BORROW raised on any LCLK edge is held until the next CCLK edge. In a scratch run of an earlier state of the RTL without this, not in the tree, the tt case with one fine segment more load settled into a limit cycle of the count between 23 and 28. Its period was close to the eight CLK periods of CCLK, so every capture saw CARRY low and no move came.
- A request captured on the edge at which a fine move lands is captured as low, because the quiver register recentres only after that edge. Together with the controller's skip of the next captured request, one saturation then gives exactly one move.

The saturation timer runs in the always-on domain while the controller owns the gate register. It counts CCLK edges since the decision last reversed, and fires at four on a CCLK edge at which the count sits at the rail that it is pushing and no controller move is waiting to be loaded (MOVED low). A full code at 31 or an empty code at 0 never fires it. It fires only on CCLK edges, where the hd controller's MOVED has settled. We count from the last reversal rather than from the moment that the count reached its rail, because each move by 16 takes the count off the rail, and at ss a large load step would then never re-acquire. A reversal is a change of UP_L against a flip-flop that holds its last value and is clocked only when UP_L changes. Taking the comparator's UP instead would save that flip-flop, but it arrives 11 to 36 ns into the period, too late for one more gate path at ss and sf_cold.

## Acquisition engine

The engine runs on LCLK and reads the captured decision UP_L, so every count below is in LCLK periods.

| State | Footer | Gate register | Quiver register | Leaves when | Next state |
|---|---|---|---|---|---|
| off | off | kept | free while EN is high, kept while EN is low | EN rises, or the saturation timer fires | hold |
| hold | on, engine in reset for POWER_UP CLK periods | kept; every segment forced on by always_on after a first EN or a wake-up until the first high decision | free | the hold has passed | idle |
| idle | on | kept; always_on's charge goes on | free | the next LCLK edge | charge, or past it as below when the charge has ended or the timer asked for the re-acquisition |
| charge | on | kept, every segment forced on | held at 31 | first high decision | search after reset, fine with a retained code |
| | | | | 16 periods without one | lock, with the full code written |
| search | on | one bank at a time, coarse, medium, fine, with the finer banks empty; levels 2, then 1 or 3, then 4 where needed, each held for TRIAL periods | held at 16 | the fine bank is kept | fine |
| fine | on | one fine move every FINE_PERIOD periods in the decision's direction, carrying and borrowing | held at 16 | the decision reverses | back, or track when the step back is empty |
| | | | | the code saturates | lock |
| back | on | one fine move a period against the run, half the run's moves | held at 16 | the moves are done | track |
| track | on | a fine move with the move by 16 on each CARRY or BORROW | free | no CARRY or BORROW for 16 periods, or a full or empty code at its rail | lock |
| lock | on until the controller owns the gate register, then off one CLK period after the isolation closes | unchanged until the controller owns it | free | the controller owns the gate register | off |

The states off and hold are the domain's and not the engine's. The testbench's trace names them so, and the engine's own state is unknown while its footer is off. EN low turns the footer off in any state and sends the engine to idle on the next edge if it is awake. Every flip-flop resets to 0, so reset leaves the footer off, the engine in reset, the code empty and the quiver count at 0. The engine's registers are clocked only while it is neither resting in idle nor in lock.

A trial holds its code for TRIAL = 3 periods. The comparator fires right after the edge that writes the code, and its decision reaches the engine through UP_L one period later, so the third period makes the engine judge the decision fired one period after the code was written (design review of plan version 5, finding 3). The fine loop moves every FINE_PERIOD = 2 periods, and the step back is half the run (STEP_BACK = 1). These are parameters of the module, and the section Engine parameters shows how we chose them.

The plan locks once the count has stayed between 6 and 25 for 16 periods. We count a period as in band when it raises neither CARRY nor BORROW, which also takes in a count of 26 or more with UP_L low and a count of 5 or less with UP_L high. With the proportional segment the count can rest on 26 for good with the decision alternating, and in a run of the present RTL at sf_cold with a comparator offset of +10 mV it did so from 8 us to the end at 40 us without locking. Such a count asks for no move, so we let it lock.

## Controller

| RUN | LOCKED_Q | On CCLK |
|---|---|---|
| 0 | 0 | waits |
| 0 | 1 | loads CODE_IN and raises RUN |
| 1 | 0 | drops RUN and keeps its code |
| 1 | 1 | skips the edge after a move, else one fine step up on CARRY_Q unless full, or down on BORROW_Q unless empty |

A fine step that overflows a full bank turns one segment of the next coarser bank on and leaves the full bank with one segment, and an underflow turns one coarser segment off and leaves three. The whole code stays put at full and at empty.

MOVED is the skip flip-flop, high from the edge of a fine step to the next CCLK edge, at which the gate register loads the step with its move by 16. MOVED_UP holds the direction of the last step. A skip left over when the controller drops RUN stays set until the next load of CODE_IN clears it, and the gate register ignores it while the engine owns the code.

## Behavioural regulator

The testbench models the array as 344.75 Wq of pfet_01v8_lvt at L = 0.5 um with Wq = 12.77 um, the proportional segment included. Each Wq carries the current of a table against VOUT, from one ngspice DC sweep per corner (studies/control_rtl/unit_tables.py, which writes tests/cases/control/unit_currents.vh and studies/control_rtl/unit_currents.md). Segments that are off leak per the same sweeps with the gate at VIN. Wq is chosen so that the array carries 1.125 mA at sf_cold with VOUT at 0.582 V, the middle of the plan's sizing range. The built array uses L = 0.6 um and Wq = 19.6 um (switch array sizing study), and the tables have not been taken again for it. The leakage of the 10 um device of the sweep is lower per micrometre than that of narrower fingers, so the model's fs_hot leakage of 51 uA for the whole array is likely low.

VOUT integrates the array current less the load over 1 nF in steps of 0.5 ns. The comparator samples VOUT on each rising CLK edge and changes UP after its delay at that corner from the comparator's delay row (19.6, 33.3, 11.2, 36.1 and 22.8 ns at tt, ss, ff_hot, sf_cold and fs_hot), and the proportional segment switches with UP.

The two replicas are delays in the testbench. The lvt replica's end follows REPLICA_START after replica_ns, which we assume at 35, 65, 20, 175 and 40 ns at tt, ss, ff_hot, sf_cold and fs_hot until the count path's own bench gives it. That gives N = 1 at every corner but sf_cold, where N = 2, as the plan expects. The hd replica's DONE arrives done_phase_ns into the CLK period before the Nth edge after each CCLK edge, with N = 4 at tt, 15 at ss and sf_cold, and 8 at ff_hot and fs_hot, or drawn from a fixed seed between 4 and 15 for each CCLK edge. The default phase is 50 ns.

The testbench models the engine's lost supply. While the footer is off, it forces the engine's flip-flops, its clock gate's latch and every engine output to X. In the first CLK period with the footer on it releases them, and where the engine's reset is low then, a short pulse forced onto that reset lets the RTL's own reset branch clear the flip-flops, since an edge-triggered model has no level-sensitive reset. Where the reset is high there, they stay X.

The testbench fails a run when the gate register takes a code that its owner did not ask for, when a fine move marked for the move by 16 is not one step of rtl/code_step.vh or a move of the controller is not marked, when a code is no set of thermometers, when a register is not clear while RESET_B is low, when an X reaches an always-on register, LOCKED or a segment output, when the engine's isolation is open while one of its flip-flops is X, and when LCLK or CCLK has a high or low phase shorter than 50 ns. Five planted bugs in tests/cases/control show that these monitors fire, and a sixth that the check of fine moves without their move by 16 finds them (section Results).

## Quiver loop

yanlay/quiverloop.py steps the locked loop with the gate register's code held, in the same 0.5 ns steps and with the same comparator, segment and capture timing as the behavioural regulator. The held code is the multiple of 4 Wq that puts the count nearest to 16 when the array carries the load at 600 mV with the segment on half the time. Each run starts at 600 mV with the count at 16, settles for 400 CLK periods and is judged over the next 600. Ripple is the greatest VOUT less the least over those periods, and the period is the mean spacing between successive turns of the count from falling to rising. Every figure in this section comes from `python3 studies/control_rtl/quiver_loop.py`, which writes the full tables to studies/control_rtl/quiver_loop.md.

| Corner | Load | Code (Wq) | LCLK = CLK | LCLK = CLK/2 | LCLK = CLK/4 | No segment, LCLK = CLK |
|---|---|---|---|---|---|---|
| tt | 0.1 mA | 0 | 1.58 (2) | 2.09 (12) | 5.03 (32) | 52.35 (34.9) |
| tt | 0.5 mA | 12 | 1.55 (2) | 2.60 (6) | 3.58 (19.7) | 8.38 (16) |
| tt | 1 mA | 32 | 1.47 (2) | 3.20 (14) | 2.30 (8) | 4.73 (14) |
| ff_hot | 0.1 mA | 0 | 8.31 (3.0) | 7.19 (14) | 16.82 (24) | 74.64 (29) |
| ff_hot | 0.5 mA | 4 | 3.74 (2) | 4.90 (12) | 8.43 (19.7) | 29.67 (20) |
| ff_hot | 1 mA | 12 | 3.60 (2) | 7.35 (12) | 6.48 (24) | 12.43 (14) |

Each cell is the ripple peak to peak in mV with the period in CLK periods in brackets. Where LCLK is CLK the loop settles into a dither in which UP and the count alternate every CLK period. At ff_hot and 0.1 mA the code is empty and the count sits near its rail, so it turns every 3 CLK periods on average within a pattern that repeats every 12. At CLK/2 and CLK/4 the count can follow only every second or fourth decision, and slower cycles of 6 to 32 CLK periods ride on the dither. The ripple stays within 8.5 mV wherever LCLK is CLK or CLK/2 and reaches 16.8 mV at ff_hot, 0.1 mA and CLK/4, inside the 3 % window of 36 mV. At 0.1 mA with LCLK = CLK it is 2.16 mV at ss, 0.24 mV at sf_cold and 8.24 mV at fs_hot.

The segment's size sets how well it damps the count's slow cycle and how much ripple it adds itself.

| Corner | Load | No segment | Wq/4 | Wq/2 | Wq | 2 Wq |
|---|---|---|---|---|---|---|
| tt | 0.1 mA | 52.35 (34.9) | 42.42 (29.5) | 19.37 (22) | 1.58 (2) | 2.96 (2) |
| tt | 0.5 mA | 8.38 (16) | 6.15 (14) | 4.13 (12) | 1.55 (2) | 2.91 (2) |
| tt | 1 mA | 4.73 (14) | 3.40 (12) | 2.09 (5) | 1.47 (2) | 2.76 (2) |
| ff_hot | 0.1 mA | 74.64 (29) | 53.37 (24) | 44.66 (22) | 8.31 (3.0) | 12.04 (2.2) |
| ff_hot | 0.5 mA | 29.67 (20) | 19.72 (16) | 9.76 (12) | 3.74 (2) | 6.89 (2) |
| ff_hot | 1 mA | 12.43 (14) | 8.65 (12) | 5.26 (10) | 3.60 (2) | 6.55 (2) |

A quarter or a half of Wq shortens the slow cycle but leaves it in place, and at 0.1 mA the ripple is still 19 to 53 mV. From one Wq up the slow cycle is gone, and what remains is the segment's own step in each CLK period, so 2 Wq raises the ripple by 1.45 to 1.88 times. We kept the plan's one Wq, the smallest of these sizes that damps the loop at every load (the plan, section Quiver register).

Holding the code of the one-Wq runs and taking the segment away raises the mean count by 1.99 to 2.57 counts at tt and ff_hot from 0.1 to 1 mA, and by 2.0 at 1 mA, as half a Wq predicts. The shift is larger at light load because the cycle without the segment is not centred on 600 mV. At CLK/2 and CLK/4 UP is high for 33 to 75 % of the periods, and the count moves off the balance by up to 1.3 counts.

On paper, with no segment the count ramps by one count each LCLK period, so the loop is a relay driving an integrator into the 1 nF and the array's output conductance, with the time constant tau = C/g and a delay of 1 + N CLK periods. The cycle closes near a period of 2 pi sqrt(tau tau_d), over which VOUT swings by about i_count T P^2 / (16 N C), where i_count is a quarter of the current of one Wq. With the segment, UP and the count alternate every CLK period, and VOUT swings by about (s + 1/4) u T / (2 C) for a segment of s Wq and a unit current u. The estimate lands within about 20 % of the model, 32.0 CLK periods and 43.9 mV against 34.9 and 52.3 mV at tt and 0.1 mA with no segment, and 3.93 mV against 3.74 mV at ff_hot and 0.5 mA with the segment. At ff_hot and 0.1 mA with no segment the count rests on its rail, which the estimate leaves out, so there it gives 138 mV against the model's 75 mV.

The model agrees with the Icarus runs of the whole regulator. At tt and 0.1 mA the testbench gives 1.59 mV peak to peak and the model 1.58 mV with the same code, and tests/test_control.py holds the two within a factor of 2 (test_light_load_ripple_matches_the_loop_analysis). At ff_hot the testbench gives 8.31 mV at 0.1 mA and 3.75 mV at 0.5 mA, against 8.31 and 3.74 mV in the model. The model holds the code, so it has no CARRY, BORROW or fine move, no offset and no noise.

## Results

All figures come from `python -m pytest tests/test_control.py -s -rA` on the tree of this landing, and each names its test in tests/test_control.py. Start-up runs from the EN edge until VOUT stays in 588 to 612 mV, judged to the fourth CCLK edge after RUN. Ripple is peak to peak over the 100 CLK periods after that edge. Wake-up is the same measure after 10 us with EN low.

| Corner | Start-up, 0.5 mA | Start-up, 1 mA | Ripple, 0.5 mA | Ripple, 1 mA | Wake-up, 0.5 mA |
|---|---|---|---|---|---|
| tt | 4.20 us | 3.60 us | 1.55 mV | 1.47 mV | 3.15 us |
| ss | 4.64 us | 3.58 us | 0.85 mV | 0.81 mV | 3.47 us |
| ff_hot | 4.06 us | 3.78 us | 3.75 mV | 3.60 mV | 2.67 us |
| sf_cold | 1.78 us | 1.07 us | 0.27 mV | 0 (dropout) | 1.20 us |
| fs_hot | 3.58 us | 3.80 us | 3.79 mV | 3.61 mV | 2.20 us |
| Test | test_startup_settles_within_five_microseconds | same | test_steady_ripple | same | test_wake_up_keeps_the_codes |

Every start-up meets 5 us and every ripple meets both the 20 mV limit and the 5 mV goal. With the engine always powered, before its power domain, the same start-ups took 1.37 to 4.74 us and the wake-ups 1.20 to 3.37 us. The early charge in always_on more than hides the power-up hold at start-up, which is 0.1 to 0.3 us faster at every corner, and a wake-up from a low VOUT costs up to 0.1 us more. At sf_cold 1 mA lies beyond the array at 0.6 V, so that run ends in dropout with every segment on. The 1.5 us start-up goal is met only at sf_cold with 1 mA, and the 1 us wake-up of the stretch row at no corner. Both stay listed in signoff/pending.

In each start-up the footer is off until EN, on through the acquisition and off again from the first CLK period after the controller owns the gate register (test_startup_settles_within_five_microseconds checks the switching, and the engine never wakes within its hold). Over the last 100 periods of every start-up and every light-load run the footer is off at all five corners (test_footer_is_off_in_steady_state).

At the judging edge each start-up leaves a state that a steady-state deck can start from (design review of version 3, finding 4), and the start-up test checks that its quiver count lies between 6 and 25 unless the code is full.

| Corner | Code and count, 0.5 mA | Code and count, 1 mA |
|---|---|---|
| tt | 007, 22 | 030, 16 |
| ss | 017, 11 | 073, 23 |
| ff_hot | 001, 13 | 007, 12 |
| sf_cold | 337, 12 | fff, 31 |
| fs_hot | 001, 8 | 003, 23 |

At 0.1 mA, where the quiver register alone or nearly alone carries the load, VOUT stays in the 3 % window at every corner (test_light_load_stays_in_the_window, over the last 100 periods of a 40 us run).

| Corner | VOUT at 0.1 mA | Peak to peak | Count | Code | N |
|---|---|---|---|---|---|
| tt | 598.68 to 600.27 mV | 1.59 mV | 12 to 13 | 000 | 1 |
| ss | 598.92 to 601.08 mV | 2.16 mV | 5 to 9 | 001 | 1 |
| ff_hot | 595.21 to 603.52 mV | 8.31 mV | 2 to 5 | 000 | 1 |
| sf_cold | 599.81 to 600.21 mV | 0.40 mV | 9 to 12 | 01f | 2 |
| fs_hot | 595.86 to 604.11 mV | 8.24 mV | 0 to 3 | 000 | 1 |
| ss, N held at 2 | 598.68 to 600.89 mV | 2.21 mV | 5 to 8 | 001 | 2 |
| ss, N held at 4 | 599.19 to 601.40 mV | 2.22 mV | 21 to 25 | 000 | 4 |
| sf_cold, N held at 2 | 599.81 to 600.21 mV | 0.40 mV | 9 to 12 | 01f | 2 |
| sf_cold, N held at 4 | 599.60 to 600.23 mV | 0.64 mV | 7 to 12 | 01f | 4 |

The load steps run from 0.1 to 0.5 mA at 30 us and back at 60 us, and VOUT must be back in 582 to 618 mV for good at least 100 periods before the end of the run at 90 us (test_load_step_returns_to_the_window).

| Case | 0.1 to 0.5 mA | Least VOUT | 0.5 to 0.1 mA | Greatest VOUT | Re-acquisitions |
|---|---|---|---|---|---|
| tt | 7.94 us | 234.8 mV | 9.59 us | 680.9 mV | 2 |
| ss | 11.46 us | 0 mV | 11.32 us | 683.1 mV | 2 |
| ff_hot | 2.84 us | 382.3 mV | 4.95 us | 702.1 mV | none |
| sf_cold | 24.54 us | 0 mV | never | 654.4 mV | 2, listed miss |
| fs_hot | 2.64 us | 395.3 mV | 4.73 us | 703.6 mV | none |
| ss, N held at 2 | 16.47 us | 0 mV | 17.33 us | 684.0 mV | 2 |
| ss, N held at 4 | never | 0 mV | 16.78 us | 675.8 mV | 1, listed miss |
| sf_cold, N held at 2 | the same run as sf_cold | | | | listed miss |
| sf_cold, N held at 4 | never | 0 mV | never | 653.3 mV | 1, listed miss |

The power domain slows the steps that need a re-acquisition. With the engine always powered, tt took 6.83 and 5.84 us, ss 9.76 and 11.12 us and ff_hot 4.38 and 3.37 us. The saturation timer now starts counting only once the controller owns the gate register and fires only on a CCLK edge, and the engine starts 3 to 4 CLK periods after the timer fires, after the footer's flip-flop and the power-up hold, where it started on the same edge before. At ff_hot the step up now needs no re-acquisition and returns 1.5 us sooner, and the step down returns 1.6 us later. Every case that returned before still returns. The section Light-load step gives the analysis of the sf_cold case.

A re-acquisition from the gated state, where the load steps from 0.1 mA to a load that the controller's fine moves cannot follow, at 30 us of a 60 us run (test_reacquisition_from_the_gated_state), works at four corners. In each the footer is off when the load steps, the timer takes the gate register back, the footer turns on one CLK period later, the engine wakes after its hold and goes to the fine loop without a charge or a search, and the footer is off again once the controller owns the register.

| Corner | Load after the step | Taken back | Footer on and off again | Back in the 3 % window |
|---|---|---|---|---|
| tt | 0.8 mA | 35.9 us | 36.0 to 42.9 us | 9.42 us after the step |
| ss | 0.8 mA | 38.2 us | 38.3 to 50.4 us | 14.00 us |
| ff_hot | 1 mA | 36.7 us | 36.8 to 42.5 us | 8.45 us |
| sf_cold | 0.8 mA | 42.4 us | 42.5 us, on to the end | never within 30 us, listed miss |
| fs_hot | 0.8 mA | 34.3 us | 34.4 to 40.1 us | 6.18 us |

At ff_hot 0.8 mA needs no re-acquisition, since the controller's moves at one every eight CLK periods follow it, so that case steps to 1 mA. At sf_cold VOUT sits at 0 V for most of the run, while the controller's moves at one every 15 CLK periods run ahead of the timer, and the engine has not handed the register back by the end of the run. A scratch run of the same step to 90 us, not in the tree, returned after 32.2 us, against 31.8 us with the engine always powered, so the case misses with and without the power domain.

A light load of 50 uA for 20 us, with 0.3 mA before and after, lets the engine lock again within one CCLK period of the take at ss (test_a_quick_lock_after_a_take_is_handed_over, design review of the engine's power domain, finding 1). The take captures LOCKED_Q low, so the controller drops RUN and takes the gate register over again. At tt one take is answered by one hand-over and at ss two by two, and both runs end at 598.7 to 600.2 and 599.4 to 600.2 mV with the footer off. Without LOCKED_Q captured low at the take, the ss run ends with the engine locked, the controller holding RUN and never taking over, and VOUT at 0 V.

EN low during the power-up hold of a first EN (EN at 0.3 us, low at 0.5 us, high again at 3 us) and of a wake-up (EN low for 0.2 us at 35 us) turns the footer on for two CLK periods and off again without the engine waking, at every corner (test_en_low_in_the_power_up_hold). The codes are kept, and the start-up that follows takes 4.20, 4.64, 4.06, 1.68 and 3.58 us at tt, ss, ff_hot, sf_cold and fs_hot.

With N held at 2 and 4 by the lvt replica's delay (150 and 350 ns), start-up at ss takes 6.98 and 7.11 us at 0.5 mA and 3.17 and 7.08 us at 1 mA, and at sf_cold 1.78 and 2.85 us at 0.5 mA and 1.07 and 1.07 us at 1 mA (test_startup_with_lclk_held_slower). The three at ss above 5 us are listed misses, as the design review of plan version 5 expects (finding 2), since the count path must fit one CLK period at ss.

| Case | Test | Result |
|---|---|---|
| replica ends swept, tt, ramp of 66 to 104 Wq | test_replica_end_anywhere_in_the_period | the lvt replica at 56.25 to 143.75 ns and DONE at 6.25 to 93.75 ns into the period, in eight steps of 12.5 ns. No LCLK or CCLK phase shorter than 50 ns, and all 9 or 10 fine moves of each run come with their move by 16 |
| ratio over the sweep | test_the_ratio_follows_the_replica | N = 1 for the four replicas that end within the period, 2 for the four that do not |
| search bias, ss, 0.5 mA | test_search_bias_at_ss_locks_once | LOCKED rises once, at 6.3 us, over 40 us |
| dropout, sf_cold, 1.1 mA | test_dropout_turns_every_segment_on | code fff, count 31, 585.896 mV, the same as with every segment forced on, and no re-acquisition |
| empty code, ff_hot, 0.1 mA | test_empty_code_makes_no_move_past_empty | code 000 throughout, VOUT 595.2 to 603.5 mV, mean 599.8 mV, count 2 to 5 |
| empty code, fs_hot, 0.1 mA | same | code 000 throughout, VOUT 595.9 to 604.1 mV, mean 600.2 mV, count 0 to 3 |
| one saturation, tt and ss | test_one_quiver_saturation_gives_one_fine_move | one move of 4 Wq each, 2.3 us and 6.2 us after a load step of one fine segment |
| carries at every corner | test_carries_never_lower_the_current | a fine-to-medium and a medium-to-coarse carry at each corner, each keeping the total but for the count's own step and the proportional segment |
| EN low for 10 us | test_wake_up_keeps_the_codes | both codes kept at every corner |
| RESET_B in the search | test_reset_in_the_search_clears_every_register | every register cleared and the footer off, and the next start-up takes 4.20 us |
| offset of +10 and -10 mV, tt | test_offset_moves_the_output_by_the_offset | 608.77 to 611.27 mV and 588.64 to 590.31 mV, inside 600 mV plus the offset ± 2 mV |
| drawn CCLK period, tt | test_startup_with_a_drawn_cclk_period | 4.20 us, 1.55 mV, gaps of 4 to 15 CLK periods |
| flip-flops clocked, tt, 0.5 mA | test_clock_edges_that_reach_each_flop_in_steady_state | 8 to 20 of the 76 flip-flops, 10.75 on average, over 64 steady LCLK edges, and none of the engine's |
| planted bugs | test_monitor_catches_a_load_that_the_owner_did_not_ask_for, test_monitor_catches_a_register_left_out_of_reset, test_monitor_catches_a_clock_pulse_cut_short, test_monitor_catches_isolation_that_opens_with_the_footer, test_monitor_catches_an_engine_reset_released_with_the_footer, test_check_finds_a_fine_move_without_its_move_by_16 | each planted bug is caught; isolation that opens with the footer lets an X into the always-on part at the footer's first edge, and a reset released with the footer leaves the engine's flip-flops X when its isolation opens |

Start-up at 0.5 mA with a comparator offset at the band's edge (test_startup_with_an_offset_at_the_band_edge) meets 5 us at tt with both signs (4.89 and 4.20 us), at ss with +10 mV (4.00 us) and at ff_hot with +10 mV (3.84 us). It misses with -10 mV at ss (5.91 us), ff_hot (6.12 us), sf_cold (8.08 us) and fs_hot (6.51 us), and with +10 mV at sf_cold (5.30 us) and fs_hot (6.68 us, VOUT 607.33 to 612.41 mV in the 20 periods before the judging edge). With the offset VOUT settles 10 mV off centre, so the ripple and the settling tail have 2 mV of the start-up window left. These six are listed misses.

test_clock_edges_that_reach_each_flop_in_steady_state counts the edges on each clock net over the 64 steady periods of the tt start-up at 0.5 mA, with 8 CCLK edges among them.

| Clock net | Flip-flops | Edges of 64 | Opens |
|---|---|---|---|
| CLK | 1, EN's synchronizer | 64 | every edge |
| lclk | 2, UP_L and the count's bit 0 | 64 | every LCLK edge |
| count_1 to count_4 | 1 each | 0 | where the bit changes |
| since | 3 | 64 | where it changes, every edge while it counts to 7 |
| divider | 4, divider and skip | 0 | where they change, never at N = 1 |
| launch_0 to launch_3 | 1 each | 64, 32, 16, 8 | where the bit changes |
| reversal | 1 | 64 | where UP_L changes, every edge in the dither |
| pass | 1 | 16 | where PASS may rise or must fall |
| start, monitor, ratio | 1, 5, 3 | 4, 12, 0 | at a launch, while the replica runs, where N changes |
| cclk | 5 | 8 | CCLK edges |
| held, code, owner, timer | 2, 12, 1, 3 | 0 | on CARRY or BORROW, a load, a change of owner, the timer's count |
| footer | 6 | 0 | where the footer's control changes |
| engine | 18 | 0 | footer off |

The LCLK edges clock 8 to 20 flip-flops, 10.75 on average, against 13 to 37 and 17.12 with the engine always powered. Three groups see every edge beyond what the plan names. EN's synchronizer must sample the asynchronous EN on a free-running clock. since counts CLK edges for the pacer and belongs with its divider, and the launch counter is the pacer's divider of LCLK by sixteen. The reversal flip-flop follows UP_L wherever the decision alternates, because the timer reads its reversal from UP_L (section Quiver register, gate register, capture flip-flops and saturation timer).

## Light-load step

At sf_cold the step from 0.5 back to 0.1 mA finds the engine still tracking after its re-acquisition of the step up, with the code at 311, 148 Wq, where the load needs about 32 Wq. VOUT rises to 654.4 mV, the engine locks at 61.8 us and the controller takes over at 66.5 us and borrows down to 307. The saturation timer fires at 79.2 us, the engine wakes at 79.5 us and re-acquires from the present code in its fine loop, which walks down one fine segment of 4 Wq every two LCLK periods, with LCLK at every second CLK edge. VOUT falls only once the code is near the load, and the run ends at 90 us with the code at 031 and VOUT at 623 mV, still outside the window. At light load the array's conductance is small and VOUT lags the code by microseconds, so each move is judged late. We made three attempts, each a run of the five load steps and the ten start-ups (`python3 studies/control_rtl/step_attempts.py`, which writes studies/control_rtl/step_attempts.md and takes the patches of the last two from studies/control_rtl/step_attempts/). We ran them again on the engine in its power domain. The search patch now starts the search from idle with REACQUIRE set, and the medium patch loads the code four fine steps on without a move by 16, since the quiver register is held in the fine loop.

| Attempt | sf_cold, 0.5 to 0.1 mA | Cost elsewhere | Before the power domain |
|---|---|---|---|
| as built | never within 30 us | | never |
| 1. FINE_PERIOD = 1 | never within 30 us | start-up at 0.5 mA 5.29 us at tt and 5.09 us at ss, at 1 mA 5.28 us at fs_hot | 20.36 us |
| 2. re-acquisition by a search of the banks instead of the fine loop | 25.08 us | the step up from 0.1 to 0.5 mA takes 9.74 us at tt and 23.47 us at ss | 16.43 us |
| 3. the fine loop moves by a medium segment after four fine moves in one direction | 19.80 us | start-up at 0.5 mA 8.79 us at tt and 13.48 us at ss | 18.00 us |

Each attempt that brings the step back within 30 us breaks a start-up or the step up, so we kept the engine as built and list the case with its figure. A search that starts from the present code, and a fine loop whose step grows only while VOUT stays on one side of VREF, are the next things to try.

## Engine parameters

studies/control_rtl/engine_study.py runs the ten start-ups for each of 27 variants and writes studies/control_rtl/engine_study.json. We chose by the slowest start-up, with the three-period trial that the pipeline needs.

| Trial | Fine period | Step back | Slowest start-up | Mean |
|---|---|---|---|---|
| 3 | 2 | half | 4.64 us | 3.41 us |
| 3 | 3 | half | 4.95 us | 3.55 us |
| 3 | 1 | half | 5.29 us | 3.84 us |
| 3 | 2 | none | 8.38 us | 4.64 us |
| 3 | 2 | whole | 8.48 us | 4.68 us |
| 2 | 2 | half | 6.52 us | 3.80 us |
| 4 | 2 | whole | 4.44 us | 3.66 us |
| 4 | 2 | half | 5.85 us | 4.15 us |

We kept the three-period trial, the two-period fine loop and the half step back. Among the three-period trials it gives the shortest slowest start-up and the shortest mean. The two-period trial of the earlier pipeline now judges each trial on the code before it and takes 6.52 us at worst, as the design review of plan version 5 found (finding 3). Four-period trials with a whole step back come 0.2 us faster at worst but 0.25 us slower on average, and cost one more period in every trial. The study ran again on the engine in its power domain, and every variant came about 0.1 us faster than with the engine always powered, in the same order. Four of the two-period variants never raise RUN at sf_cold and 0.5 mA within the 30 us run, as before.

## Synthesis

Yosys maps the flattened fast_control to 76 flip-flops with asynchronous reset, 386 NAND2, 481 NOR2, 174 inverters, 45 muxes, 24 clock gates and 22 isolation gates, 1,216 cells in all, and each domain on its own to the counts below (test_fast_control_maps_to_lvt_cells and test_each_domain_maps_apart in tests/test_rtl_synthesis.py). With the engine always powered the module mapped to 71 flip-flops and 1,202 cells.

| Domain | Flip-flops | NAND2 | NOR2 | Inverters | Muxes | Clock gates | Isolation gates | Cells |
|---|---|---|---|---|---|---|---|---|
| always_on | 58 | 142 | 215 | 93 | 20 | 23 | 22 | 579 |
| acquisition_engine | 18 | 254 | 231 | 86 | 25 | 1 | 0 | 615 |

The leakage study (`python3 studies/logic_cells/fast_control_leakage.py`, which writes studies/logic_cells/fast_control_leakage.md) maps the module to the lvt cells with the hierarchy kept and multiplies each cell's count by its mean and worst-state leakage at ff_hot from the cells' own leakage runs.

| Function | Domain | Cells | Flip-flops | Clock gates | Isolation gates | Mean leakage | Worst-state leakage |
|---|---|---|---|---|---|---|---|
| enable flip-flop, engine's clock gate, early charge, segment outputs and LOCKED | always-on | 66 | 1 | 1 | 0 | 68.2 nA | 124.8 nA |
| isolation gates | always-on | 22 | 0 | 0 | 22 | 44.0 nA | 69.6 nA |
| footer's control | always-on | 55 | 6 | 1 | 0 | 79.3 nA | 143.8 nA |
| pacer | always-on | 183 | 21 | 12 | 0 | 308.9 nA | 528.0 nA |
| quiver register | always-on | 135 | 6 | 4 | 0 | 165.6 nA | 288.1 nA |
| gate register and owner flip-flop | always-on | 79 | 13 | 2 | 0 | 134.3 nA | 282.2 nA |
| saturation timer | always-on | 69 | 4 | 2 | 0 | 87.4 nA | 164.2 nA |
| capture flip-flops | always-on | 28 | 7 | 1 | 0 | 60.9 nA | 97.8 nA |
| all of the always-on part | always-on | 637 | 58 | 23 | 22 | 948.7 nA | 1698.5 nA |
| acquisition engine | gated | 697 | 18 | 1 | 0 | 705.7 nA | 1342.5 nA |

The always-on part leaks 949 nA at ff_hot in its cells' mean states, against the plan's 0.7 uA (section Budgets) and 1,082 nA with the engine always powered. The gate register gave up its compares and fine steps, 479 cells and 491 nA before, and now takes 79 cells and 134 nA. The engine grew by the fine steps that it now computes, but with the footer off its 697 cells leak only through the footer. At one lvt_footer per 132 cells in chains (logic cell datasheet, section Footer) that is six footers and 1.6 nA, against 50 nA in the plan. The pacer is now the largest always-on part, with 21 flip-flops and 12 clock gates, and the 249 nA still over the plan sit there and in the quiver register. The lvt cells' second sizing (yanlay:todo:fast_control and the open issue on the cells) changes every per-cell figure, so we leave the remaining reduction to the cells and the pacer and keep the figure in the fast_control todo row. At the size of the hd cells, about 4 um2 a gate and 25 um2 a flip-flop, the always-on part would take about 3,500 um2 and the whole module about 6,500 um2, against the plan's budget of 2,000 um2 for lvt logic.

The controller maps to 105 sky130_fd_sc_hd cells of 1,013.5 um2, with OpenLane's excluded cells kept out, against 100 cells of 940.9 um2 before it gained MOVED_UP. The mapped netlist with the kit's functional cell models, in place of the RTL, gives the same trace as the RTL in the tt start-up at 0.5 mA (test_mapped_controller_gives_the_same_startup).

## Quiescent current

We recompute the plan's quiescent budget (the plan, section Budgets) at tt, ss and ff_hot, the corners that row quiescent_current takes, with what the parts have measured so far, against the row's 10 uA. We do not compute fs_hot, where the comparator alone draws 10.09 uA (comparator datasheet, section Results), more than the row's 10 uA. `python3 studies/logic_cells/quiescent_budget.py` reads the committed figures of the parts and writes studies/logic_cells/quiescent_budget.md, the quiescent current budget, which also splits the always-on line into its parts. Every figure in this section comes from that run. Figures are in uA, and "plan" marks a figure that is still the plan's.

| Line | tt | ss | ff_hot | Plan at ff_hot | Source |
|---|---|---|---|---|---|
| comparator with its leakage | 4.45 | 3.43 | 7.74 | 2 | comparator datasheet, section Results, `signoff run signoff/ldo.toml` |
| always-on lvt logic with its clock | 2.00 (plan) | 2.00 (plan) | 3.86 | 2 | its parts (quiescent current budget, section Always-on lvt logic), and the plan at tt and ss |
| gated engine, 6 footers off | 0.000029 | 0.000019 | 0.0016 | 0.05 | lvt_footer off-current in views/lvt/leakage.csv, one footer for 132 cells from `python3 studies/logic_cells/footer.py` |
| hd controller at CLK/8 | 1.00 (plan) | 1.00 (plan) | 1.00 (plan) | 1 | plan |
| gate drivers | 1.00 (plan) | 1.00 (plan) | 1.00 (plan) | 1 | plan |
| pacer's lvt and hd replicas | 1.00 (plan) | 1.00 (plan) | 1.00 (plan) | 1 | plan |
| total | 9.45 | 8.43 | 14.61 | 7.05 | |
| limit, row quiescent_current | 10 | 10 | 10 | 10 | signoff/ldo.limits.toml |

Three lines are measured. The comparator's line is its supply current at 10 MHz in `signoff run signoff/ldo.toml` (comparator datasheet, section Results). Its figures are inputs at the top of the script, so a new sign-off run of the comparator needs one edit there and one run of the script. At ff_hot the always-on lvt logic is the leakage of its 637 mapped cells in their mean states (0.95 uA), the clock charge of the 10.75 flip-flops clocked on an average LCLK edge (1.23 uA), and its 23 clock gates, of which 5.5 pass an edge (1.07 uA) and the rest hold their clock low (0.62 uA). The clock figures are the lvt_logic bench's energies (`signoff sim signoff/ldo.toml lvt_logic`) and the flip-flop's clock charge from the PMOS length study (`python3 studies/logic_cells/sizing.py`), both in the logic cell datasheet, with the clocking counts of section Results above. The gated engine is its six footers off, 1.6 nA at ff_hot.

The flip-flop's clock charge was taken only at ff_hot and only on the schematic. So at tt and ss the always-on line keeps the plan's 2 uA, although its leakage and clock gates alone take 1.27 uA at tt and 1.16 uA at ss. The hd controller, the gate drivers and the pacer's lvt and hd replicas have no cells or benches yet, so they keep the plan's 1 uA each at every corner. The pacer's divider and gating are mapped lvt cells and sit in the always-on line now.

ff_hot is the worst of the three corners computed, with a total of 14.61 uA against the row's 10 uA and the plan's 7.05 uA. The comparator (7.74 against 2 uA) and the always-on logic (3.86 against 2 uA) make up the difference, and most of the always-on logic's figure is its clock. The comparator's isolated NMOS latch, attempt 6 in the comparator datasheet's section Sizing, drew 1.97 uA at ff_hot on its schematic, which would bring the total to 8.84 uA, but it is not laid out yet. At tt and ss the totals are 9.45 and 8.43 uA, which stay within the row only as long as the lines that keep the plan's figure hold. None of this is a sign-off figure, since the regulator's top and its quiescent bench do not exist yet.

## Checks of the model

| Figure | Second calculation | Test |
|---|---|---|
| VOUT with every switch off and 0.5 mA | 50 mV a CLK period, 0.5 mA times 100 ns over 1 nF; the testbench gives 49.99 mV | test_output_falls_at_the_load_over_one_nanofarad |
| VOUT in the charge at sf_cold, 1.1 mA | the current table integrated in Python in 0.1 ns steps, within 0.1 mV over five periods | test_charge_follows_the_current_table |
| ripple at ff_hot, 0.5 mA | a Python model of the locked loop with the proportional segment and the capture flip-flop in 0.1 ns steps, 3.74 mV against 3.75 mV | test_ripple_matches_a_second_model_of_the_quiver_loop |
| ripple at tt, 0.1 mA | the loop analysis, 1.58 mV against 1.59 mV | test_light_load_ripple_matches_the_loop_analysis |
| flip-flops on each clock net | the testbench's table of 76 against Yosys's 76 flip-flops of the flattened module, and each edge's count against the sum over the nets in its mask | test_clock_edges_that_reach_each_flop_in_steady_state, test_fast_control_maps_to_lvt_cells, yanlay.controlsim.clock_nets |
| unit current at tt, 0.6 V | an ngspice operating point of one Wq-wide device, within 0.02 %, and the plan's DC table within 0.6 % | tests/test_unit_tables.py |

## Not met or not done

The step back to 0.1 mA at sf_cold, the re-acquisition from the gated state at sf_cold, the start-ups with N held at 2 and 4 at ss, the load steps with N held at 4, and six of the ten start-ups with a comparator offset at the band's edge miss, and each is listed in signoff/pending with its figure. The start-up goal and the wake-up stretch row are missed as well.

The always-on part's leakage estimate, 949 nA at ff_hot, is over the plan's 0.7 uA, and POWER_UP = 2 CLK periods is an assumption until the footer's transistor-level run gives the virtual ground's settling. Both stay in the todo rows of fast_control and the engine's footer. The Icarus runs have no delays, so the review's findings on glitches, metastability and races are answered in the RTL's structure (design review, section Review of the engine's power domain) and not shown by a run.

The lvt replica's delays are assumptions, and N comes out at 1 wherever the replica ends within the period. The count path's bench has to give the real delays, and at ss a path longer than about 65 ns puts N at 2 and start-up above 5 us.

The runs use one seed, no noise on the decision, and the unit table of a 10 um device at L = 0.5 um. The whole regulator at transistor level, the lvt cells and both replicas are not built, so none of these figures is a sign-off figure.
