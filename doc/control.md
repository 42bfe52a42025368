# Control logic

The regulator's control runs at two rates. rtl/fast_control.v holds everything that acts on the 10 MHz CLK and will be drawn in own lvt cells: the pacer's gating, the quiver register, the acquisition engine, the gate register with its owner flip-flop, and the capture flip-flops on CCLK. rtl/controller.v is the sky130_fd_sc_hd controller on CCLK, which holds the coarse, medium and fine codes in steady state. Both follow the plan (architecture, sections Quiver register, Acquisition engine, Gate register, capture flip-flops and hand-over, and Controller), and rtl/code_step.vh gives both the same fine step.

So far the two modules are RTL only. We run them in Icarus Verilog against a behavioural regulator (tests/rtl/regulator_tb.v). Layout, the lvt cells and the hd replica come later and stay in signoff/pending.

## Ports

fast_control

| Port | Direction | Description |
|---|---|---|
| CLK | input | 10 MHz clock, every flip-flop of the module except the capture flip-flops |
| RESET_B | input | low clears every register |
| EN | input | enable, taken through one flip-flop on CLK |
| UP | input | the comparator's decision, high when VOUT is below VREF, set on the falling CLK edge |
| DONE | input | the replica's completion, high once the transition launched on the last CCLK edge has arrived |
| RUN | input | the controller's RUN |
| CTRL_CODE[11:0] | input | the controller's code, coarse, medium and fine |
| SEG_C[3:0], SEG_M[3:0], SEG_F[3:0] | output | coarse, medium and fine segments on, to the gate drivers that turn them into G_C0..G_C3, G_M0..G_M3 and G_F0..G_F3 |
| SEG_Q[4:0] | output | quivering segments on, SEG_Q[0] the Wq/4 segment |
| CODE[11:0] | output | the gate register's code, read by the controller at hand-over |
| CCLK | output | the controller's clock |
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

Each bank is a 4-bit thermometer that fills from bit 0. A code is written as three hex digits in the tests and the trace, so 017 is no coarse segment, one medium and three fine. UP_Q is captured as the plan asks, but the controller's rules do not read it.

## Acquisition engine

| State | Gate register | Quiver register | Leaves when | Next state |
|---|---|---|---|---|
| idle | kept, every segment off | kept | EN high | charge |
| charge | kept, every segment forced on | held at 31 | first high decision | search after reset, fine with a retained code |
| | | | 16 periods without one | lock, with the full code written |
| search | one bank at a time, coarse, medium, fine, with the finer banks empty; levels 2, then 1 or 3, then 4 where needed, each held for TRIAL periods | held at 16 | the fine bank is kept | fine |
| fine | one fine move every FINE_PERIOD periods in the decision's direction, carrying and borrowing | held at 16 | the decision reverses | back, or track when the step back is empty |
| | | | the code saturates | lock |
| back | one fine move a period against the run, half the run's moves | held at 16 | the moves are done | track |
| track | a fine move with the move by 16 on each CARRY or BORROW | free | count 6 to 25 for 16 periods, or a full or empty code at its rail | lock |
| lock | unchanged until the controller owns it | free | the saturation timer fires | fine |

EN low sends any state to idle on the next edge. Every flip-flop resets to 0, so reset leaves the engine in idle with an empty code and the quiver count at 0.

The search holds each trial for TRIAL = 2 periods, the fine loop moves every FINE_PERIOD = 2 periods, and the step back is half the run (STEP_BACK = 1). These are parameters of the module, and the section Engine parameters shows how we chose them.

## Quiver register, gate register and capture flip-flops

The quiver register counts up on a low decision and down on a high one, and stops at 0 and 31. CARRY is high while the count is 26 or more and UP is high, BORROW while it is 5 or less and UP is low. On the edge at which the gate register makes a fine move, the count also moves by 16 the other way. The engine holds the count on every edge that enters, stays in or leaves charge, search, fine and back, so the last move of a search or a step back brings no move by 16.

The gate register takes the engine's loads and moves while the engine owns it, and the controller's code on each CCLK edge while the controller does. The move by 16 follows the code that the gate register takes, and the register makes no move past full or empty. The owner flip-flop passes the register to the controller on the first CCLK edge at which RUN is high and RUN_Q is still low, which is the edge after the controller loaded the code. A RUN left high from an earlier lock therefore never takes the register over. The engine takes it back on any CLK edge.

We made two choices that the plan leaves open.

- A CARRY or BORROW raised on any CLK edge is held until the next CCLK edge. In a scratch run of an earlier state of the RTL without this, not in the tree, the tt case with one fine segment more load settled into a limit cycle of the count between 23 and 28. Its period was close to the eight CLK periods of CCLK, so every capture saw CARRY low and no move came.
- A request captured on the edge at which a fine move lands is captured as low, because the quiver register recentres only after that edge. Together with the controller's skip of the next captured request, one saturation then gives exactly one move.

The saturation timer counts CCLK edges since the decision last reversed, and fires at four when the count sits at the rail that it is pushing and no controller move is waiting to be loaded. A full code at 31 or an empty code at 0 never fires it. We count from the last reversal rather than from the moment that the count reached its rail, because each move by 16 takes the count off the rail, and at ss a large load step would then never re-acquire.

## Controller

| RUN | LOCKED_Q | On CCLK |
|---|---|---|
| 0 | 0 | waits |
| 0 | 1 | loads CODE_IN and raises RUN |
| 1 | 0 | drops RUN and keeps its code |
| 1 | 1 | skips the edge after a move, else one fine step up on CARRY_Q unless full, or down on BORROW_Q unless empty |

A fine step that overflows a full bank turns one segment of the next coarser bank on and leaves the full bank with one segment, and an underflow turns one coarser segment off and leaves three. The whole code stays put at full and at empty.

## Behavioural regulator

The testbench models the array as 343.75 Wq of pfet_01v8_lvt at L = 0.5 um with Wq = 12.77 um. Each Wq carries the current of a table against VOUT, from one ngspice DC sweep per corner (studies/control_rtl/unit_tables.py, which writes tests/cases/control/unit_currents.vh and studies/control_rtl/unit_currents.md). Segments that are off leak per the same sweeps with the gate at VIN. Wq is chosen so that the array carries 1.125 mA at sf_cold with VOUT at 0.582 V, the middle of the plan's sizing range, since the switch array study has not picked the final length and Wq yet. The leakage of the 10 um device of the sweep is lower per micrometre than that of narrower fingers, so the model's fs_hot leakage of 51 uA for the whole array is likely low.

VOUT integrates the array current less the load over 1 nF in steps of 0.5 ns. The comparator decides on the falling CLK edge and changes UP after its delay at that corner from the comparator's delay row (19.6, 33.3, 11.2, 36.1 and 22.8 ns). The replica's DONE arrives 1.5 CLK periods before the Nth edge after each CCLK edge, with N = 4 at tt, 15 at ss and sf_cold, and 8 at ff_hot and fs_hot, or drawn from a fixed seed between 4 and 15 for each CCLK edge. With RUN high the pacer passes no sooner than the eighth edge.

The testbench also fails a run when the gate register takes a code that its owner did not ask for, and when a register is not clear while RESET_B is low. Two planted bugs in tests/cases/control show that both monitors fire.

## Results

All figures come from `python -m pytest tests/test_control.py -s -rA` on the tree of this landing, and each names its test in tests/test_control.py. Start-up runs from the EN edge until VOUT stays in 588 to 612 mV, judged to the fourth CCLK edge after RUN. Ripple is peak to peak over the 100 CLK periods after that edge. Wake-up is the same measure after 10 us with EN low.

| Corner | Start-up, 0.5 mA | Start-up, 1 mA | Ripple, 0.5 mA | Wake-up, 0.5 mA |
|---|---|---|---|---|
| tt | 1.50 us | 1.62 us | 2.64 mV | 1.64 us |
| ss | 3.36 us | 2.01 us | 2.36 mV | 1.79 us |
| ff_hot | 3.18 us | 3.34 us | 10.28 mV | 2.41 us |
| sf_cold | 3.36 us | 1.07 us | 0.28 mV | 0.77 us |
| fs_hot | 2.92 us | 2.90 us | 10.13 mV | 2.14 us |
| Test | test_startup_settles_within_five_microseconds | same | test_steady_ripple_at_half_a_milliamp | test_wake_up_keeps_the_codes |

At the judging edge each start-up leaves a state that a steady-state deck can start from (design review of version 3, finding 4), and the start-up test checks that its quiver count lies between 6 and 25 unless the code is full.

| Corner | Code and count, 0.5 mA | Code and count, 1 mA |
|---|---|---|
| tt | 00f, 11 | 030, 19 |
| ss | 017, 15 | 077, 9 |
| ff_hot | 001, 16 | 007, 13 |
| sf_cold | 337, 12 | fff, 31 |
| fs_hot | 001, 9 | 007, 6 |

Every start-up meets 5 us and every ripple 20 mV. At sf_cold 1 mA lies beyond the array at 0.6 V, so that run ends in dropout with every segment on and VOUT near 598 mV. The 1.5 us start-up goal is met only at tt with 0.5 mA and at sf_cold with 1 mA, the 5 mV ripple goal is missed at ff_hot and fs_hot, and the 1 us wake-up of the stretch row is met only at sf_cold. These three are listed in signoff/pending.

| Case | Test | Result |
|---|---|---|
| search bias, ss, 0.5 mA | test_search_bias_at_ss_locks_once | LOCKED rises once, at 5.1 us, over 40 us |
| dropout, sf_cold, 1.1 mA | test_dropout_turns_every_segment_on | code fff, count 31, 585.474 mV, the same as with every segment forced on, and no re-acquisition |
| load step at ss | test_load_step_returns_to_the_window | from 0.1 to 0.5 mA VOUT falls to 0 V and is back in 582 to 618 mV after 8.02 us, and from 0.5 to 0.1 mA it rises to 682.9 mV and is back after 11.27 us. The engine re-acquires at 35.1 and 66.7 us |
| load step at ff_hot | same | back after 2.64 us from 0.1 to 0.5 mA (least 428.0 mV), but not for good from 0.5 to 0.1 mA. Listed miss |
| empty code, ff_hot, 0.1 mA | test_empty_code_makes_no_move_past_empty | code 000 throughout, VOUT 573.4 to 624.4 mV, mean 600.8 mV, count 0 to 11 |
| empty code, fs_hot, 0.1 mA | same | code 000 throughout, VOUT 588.7 to 616.6 mV, mean 601.5 mV, count 0 to 7 |
| one saturation, tt and ss | test_one_quiver_saturation_gives_one_fine_move | one move of 4 Wq each, 3.7 us and 6.0 us after a load step of one fine segment |
| carries at every corner | test_carries_never_lower_the_current | a fine-to-medium and a medium-to-coarse carry at each corner, each keeping the total but for the count's own step |
| EN low for 10 us | test_wake_up_keeps_the_codes | both codes kept at every corner |
| RESET_B in the search | test_reset_in_the_search_clears_every_register | every register cleared, and the next start-up takes 1.50 us |
| offset of +10 and -10 mV, tt | test_offset_moves_the_output_by_the_offset | 608.67 to 611.04 mV and 588.69 to 591.90 mV, inside 600 mV plus the offset ± 2 mV |
| start-up with those offsets | test_startup_with_an_offset_at_the_band_edge | 3.89 us at +10 mV, 5.11 us at -10 mV. Listed miss |
| drawn CCLK period, tt | test_startup_with_a_drawn_cclk_period | 1.50 us, 2.64 mV, gaps of 4 to 15 CLK periods |

## Engine parameters

studies/control_rtl/engine_study.py runs the ten start-ups for each of 27 variants and writes studies/control_rtl/engine_study.json. In every variant each run settled and locked once, so we chose by the slowest start-up.

| Trial | Fine period | Step back | Slowest start-up | Mean |
|---|---|---|---|---|
| 2 | 2 | half | 3.36 us | 2.53 us |
| 1 | 1 | half | 3.40 us | 2.42 us |
| 2 | 3 | half | 3.66 us | 2.72 us |
| 3 | 1 | whole | 3.91 us | 2.69 us |
| 2 | 1 | half | 3.99 us | 2.66 us |
| 2 | 2 | none | 5.68 us | 2.97 us |
| 2 | 2 | whole | 9.72 us | 3.76 us |

We kept the plan's two-period trial, two-period fine loop and half step back, which gave the shortest slowest start-up. Without the step back ss at 0.5 mA takes 5.68 us, as the plan found (5.4 us), since VOUT lags the code by about a time constant and the fine loop overshoots. A whole step back throws away the moves that were needed and costs 9.72 us at sf_cold. One-period trials and fine moves are almost as good but put more weight on a single decision.

## Synthesis

Yosys maps fast_control to 57 flip-flops with asynchronous reset, 405 NAND2, 430 NOR2, 157 inverters, 60 muxes and the clock gate (tests/test_rtl_synthesis.py). A scratch run that kept the hierarchy, not in the tree, gave the gate register 423 cells, mostly for the two fine steps and the three 12-bit compares, and the engine 581. At the size of the hd cells, about 4 um2 a gate and 25 um2 a flip-flop, the module would take about 5,600 um2 against the plan's budget of 2,000 um2 for lvt logic. The lvt cells will be smaller than the hd cells, but the compares are the first place to save.

The controller maps to 100 sky130_fd_sc_hd cells of 940.9 um2, with OpenLane's excluded cells kept out. The mapped netlist with the kit's functional cell models, in place of the RTL, gives the same trace as the RTL in the tt start-up at 0.5 mA (test_mapped_controller_gives_the_same_startup).

## Checks of the model

| Figure | Second calculation | Test |
|---|---|---|
| VOUT with every switch off and 0.5 mA | 50 mV a CLK period, 0.5 mA times 100 ns over 1 nF; the testbench gives 49.99 mV | test_output_falls_at_the_load_over_one_nanofarad |
| VOUT in the charge at sf_cold, 1.1 mA | the current table integrated in Python in 0.1 ns steps, within 0.1 mV over five periods | test_charge_follows_the_current_table |
| ripple at tt, 0.5 mA | a Python model of the locked quiver loop, 2.64 mV against 2.64 mV | test_ripple_matches_a_second_model_of_the_quiver_loop |
| unit current at tt, 0.6 V | an ngspice operating point of one Wq-wide device, within 0.02 %, and the plan's DC table within 0.6 % | tests/test_unit_tables.py |

## Not met or not done

At 0.1 mA the quiver register alone carries the load, one count is 15.7 uA at ff_hot against 100 uA, and the output's time constant is about 1.6 us. The loop then settles into a limit cycle of about 50 mV peak to peak at ff_hot and 28 mV at fs_hot, which is wider than the 3 % window. The load step back to 0.1 mA at ff_hot fails for this reason, and the light-load stretch row of the regulator will likely miss at ff_hot too.

A comparator offset of -10 mV leaves VOUT at 590 mV, 2 mV inside the start-up window, and start-up then takes 5.11 us. The offset band that the comparator meets reaches -9.77 mV.

The runs use one seed, no noise on the decision, and the unit table of a 10 um device. The whole regulator at transistor level, the lvt cells and the hd replica are not built, so none of these figures is a sign-off figure.
