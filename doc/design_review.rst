Design review
=============

This page lists the cases that the reviews of the plan for the near-threshold digital LDO found, what the plan does about each one, and which test or run covers it. The comparator, the switch array and the first lvt cells are built, and the control RTL runs in Icarus Verilog against a behavioural regulator (tests/test_control.py, described in the control logic datasheet). The other parts are still to come, so some covering runs belong to them.

First review
------------

The sections named in the table are sections of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - 1
     - At tt and 0.5 mA the coarse register froze above the load during start-up and the finer banks could only add, so VOUT locked near 0.649 V.
     - high
     - Each register shifts one segment off before it freezes, so every frozen code is a floor below the load, and an empty register borrows from the next coarser one (section Controller, rules 2 and 3).
     - ``test_startup_settles_within_five_microseconds`` at tt and ff_hot, 0.5 and 1 mA, in tests/test_control.py. Plan version 3 replaced the frozen floors by the acquisition engine's search and fine loop, and VOUT settles in 588 to 612 mV at every corner. The startup and regulation decks belong to the regulator top, which is not built yet.
   * - 2
     - In dropout at sf_cold and 1 mA the coarse register filled and the FSM never handed over, so a quarter of the array stayed off and VOUT sat near 0.554 V.
     - high
     - A full register with decisions still low carries or hands over, so every segment is on in dropout (section Controller, rule 3).
     - ``test_dropout_turns_every_segment_on`` in tests/test_control.py: at sf_cold with 1.1 mA the code ends full with the quiver count at 31 and VOUT equals its value with every segment forced on. The regulated 1 mA run at sf_cold belongs to the regulator top.
   * - 3
     - At ff_hot in steady state, one CCLK of decision latency gave runs of equal decisions long enough to fire the four-cycle rule, which cleared the finer banks and collapsed VOUT.
     - high
     - Quivering ends only on CARRY or BORROW of a saturated quiver register, finer registers clear only when coarse moves, and the comparator fires on the falling CLK edge (sections Controller, Quiver register and Comparator).
     - ``test_steady_ripple`` and ``test_search_bias_at_ss_locks_once`` in tests/test_control.py: no re-acquisition over 40 us at ss and 3.75 mV of ripple at ff_hot with 0.5 mA. The ripple row at ff_hot belongs to the regulator top.
   * - 4
     - Start-up at tt took about 20 CCLK cycles of 300 to 400 ns, which is 6 to 8 us, and ss took about 30 us.
     - high
     - Start-up is budgeted at about 12 CCLK cycles. ss is an expected miss, with a binary code search and then an lvt acquisition path as the attempts (section Controller).
     - ``test_startup_settles_within_five_microseconds`` in tests/test_control.py gives 4.30, 4.74 and 4.16 us at tt, ss and ff_hot with 0.5 mA, with the acquisition engine of plan version 3 in place of a search at CCLK and the LCLK pipeline of plan version 5. The startup deck at these corners belongs to the regulator top, which is not built yet.
   * - 5
     - At ss one quivering step held for a 1.5 us CCLK period moved VOUT by 13.8 mV, so the limit cycle broke the 20 mV ripple row.
     - high
     - The quivering bank moves every CLK period from an lvt quiver register, about 0.9 mV a step at ss (section Quiver register).
     - ``test_steady_ripple`` in tests/test_control.py gives 0.85 mV at ss and 0.5 mA with quarter-Wq steps on LCLK and the proportional segment. The quiver register's transistor-level bench and the ripple row at ss belong to parts that are not built yet.
   * - 6
     - At fs_hot and 0.1 mA the array leaked 105 to 113 uA at L = 0.35 um, more than the load, so VOUT floated above the window.
     - medium
     - The array study chooses the length, since 0.5 um raises the on/off ratio from 10.6 to about 18, and the capacity bench reports leakage at every corner (section Switch array).
     - The switch array sizing study, section Length, chose L = 0.6 um, where the on-current at sf_cold over the leakage at fs_hot is 26.5 against 11.9 at 0.35 um. The ``capacity`` bench of the ``switch_array`` cell in ``signoff run signoff/ldo.toml`` prints ileak_ua at every corner on the extracted layout, 42.7 uA at fs_hot against the 100 uA of the switch_leakage row and the study's 70 uA target, with load_current met at 1.127 mA at sf_cold. The light-load case at fs_hot belongs to the regulator top, which is not built yet.
   * - 7
     - With no divider VOUT settles at VREF plus the offset, and a die at the edge of the ±15 mV band sits outside the ±12 mV start-up window.
     - medium
     - The comparator is sized for a mean offset below 2 mV and a sigma of 2.5 mV or less, and the offset rows stay as locked (section Comparator).
     - The ``offset`` bench of the ``comparator`` cell, with rows comparator_offset and comparator_offset_band over 30 Monte Carlo samples at tt. In ``signoff run signoff/ldo.toml`` on the extracted layout the mean is 0.31 mV and the sigma 2.17 mV, so mean ± 3 sigma spans -6.21 to 6.83 mV. That leaves 5.2 mV of the ±12 mV start-up window, more than the 3.75 and 3.79 mV peak to peak of the behavioural regulator at ff_hot and fs_hot with 0.5 mA. ``test_startup_with_an_offset_at_the_band_edge`` starts up with offsets of +10 and -10 mV at every corner, and six of the ten runs miss 5 us (listed in signoff/pending). Both rows are met, and so are the 2 mV mean target and the 2.5 mV sigma target. Our row comparator_offset_corners runs the same samples at all five corners. It found 5.33 and 7.69 mV at sf_cold and fs_hot, and six drive and three latch PMOS fingers bring the worst to 3.73 mV. The start-up run on the worst-offset sample belongs to the regulator top, which is not built yet.
   * - 8
     - A 60 us regulation transient at ss costs 42 to 75 minutes on one thread, past the run limit and the CI budget.
     - high
     - Short decks run side by side, start-up stops at 6 us, steady-state decks start from the codes of the startup run, and one CLK period at ss is timed first (section Build and sign-off).
     - Not built yet. The deck times that matter are those of the regulator top.

Second review
-------------

A second reading of the plan raised six more cases. None of the parts involved is built, so we checked each case with a hand calculation or a single-device ngspice DC run at the corner that shows it. The runs are listed in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 26 28 28 14

   * - No.
     - Case
     - Did it hold
     - What the plan should do
     - Where it stands
   * - 1
     - The hd controller samples the decision, CARRY and BORROW, which can change 50 ns before a CCLK edge. At ss its input paths are slower than that, so bits of one register can act on different decisions and the quiver register can recentre while fine stays put.
     - Yes. The plan's timing table gives 200 ns for mux2_1 into dfxtp_1 against 170 ns for a bare dfxtp_1 chain at tt, so one mux is about 30 ns. Scaled by the fivefold step to ss it is about 150 ns, three times the window. The replica covers only register-to-register paths.
     - Capture the decision, CARRY and BORROW in lvt flip-flops on the CLK edge at which the replica reports done and hold them until the CCLK edge that uses them. The replica also covers the path from these flip-flops into the controller, and the quiver register recentres from the same captured CARRY or BORROW.
     - rtl/fast_control.v captures UP, CARRY, BORROW, LOCKED and RUN in lvt flip-flops on CCLK, holds each CARRY and BORROW raised on LCLK until the next CCLK edge, and recentres the quiver register on the fine move that the gate register takes. ``test_one_quiver_saturation_gives_one_fine_move`` at tt and ss and ``test_startup_with_a_drawn_cclk_period`` in tests/test_control.py. The replica, which must cover the path from these flip-flops, is not built yet.
   * - 2
     - At a coarse boundary a small load drop sends a borrow through empty fine and medium banks into coarse. Rule 3 refills the finer banks but rule 4 clears them because coarse moved, so nearly all the current goes at once.
     - Yes. At ss a 580 uA load held by one coarse segment (576 uA) and one quivering segment falls to 560 uA. After the borrow at most 36 uA is left, so VOUT falls at (560 − 36) uA / 1 nF = 0.52 V/us for the 1.5 us to the next CCLK edge. Our DC runs put the ss coarse segment nearer 900 uA, which moves the boundary but not the outcome.
     - A carry or borrow leaves 64·coarse + 16·medium + 4·fine + quivering unchanged on the edge that serves it, so the finer banks empty on a carry and refill on a borrow. Coarse tuning, with its clearing, starts again only after a second coarse move in the same direction.
     - ``test_carries_never_lower_the_current`` in tests/test_control.py ramps the load through a fine-to-medium and a medium-to-coarse carry at every corner, and each keeps the total but for the quiver count's own step. The controller never restarts a search, as plan version 3 has it.
   * - 3
     - With L = 0.5 um in the coarse and medium banks and 0.35 um in fine and quivering, four fine segments no longer match one medium segment, so a carry from a full fine bank into medium lowers the current.
     - Yes. With Wq = 11 um, four fine segments carry 161 to 173 uA at sf_cold and one medium segment 45 to 53 uA, a drop of 116 to 120 uA. At ff_hot the drop is 640 to 700 uA. The current ratio between the two lengths is 3.3 to 3.6 at sf_cold and 1.7 at ff_hot, so no width trim holds 64:16:4:1 at every corner.
     - Use one channel length in every bank, 0.5 um by the leakage argument of finding 6, and check at every corner that the current never falls across a carry.
     - The switch array has one length, 0.6 um, in every segment. The ``carry`` bench of the ``switch_array`` cell takes one coarse segment over four medium, one medium over four fine, one fine over the quivering code 16 and the proportional segment over the code 4, at VOUT = 0.6 V on the extracted layout. The rows bank_ratio_coarse, bank_ratio_medium, bank_ratio_fine and bank_ratio_proportional hold 0.9 to 1.1 at every corner, and ``signoff run signoff/ldo.toml`` gave 0.99999 to 1.0115, so no carry lowers the current.
   * - 4
     - None of the planned start-up remedies reaches 5 us at ss, because only three CCLK edges fit and the lvt acquisition stops at a code that the charging of 1 nF sets, not the load.
     - Yes. A binary search needs three steps for each five-level bank, six for coarse and medium. A behavioural run of the acquisition at ss from 0 V with 0.5 mA reaches its first high decision at 350 ns with all four coarse segments on, and one segment off leaves 1.73 mA against 0.5 mA.
     - Start up with an lvt search of all three controller banks at the CLK rate, driven through lvt gate drivers, that steps both ways and hands over to the hd controller only once VOUT holds inside the window.
     - The acquisition engine of rtl/fast_control.v. ``test_startup_settles_within_five_microseconds`` in tests/test_control.py gives 4.74 us at ss with 0.5 mA and 3.68 us with 1 mA.
   * - 5
     - The startup deck stops at 6 us, too soon to show that VOUT stays in the window at ss, where a later CCLK edge can still move it out.
     - Yes. The plan budgets 12 CCLK periods, 18 us at ss, so the deck ends before tuning does. At tt it leaves only about three to six CCLK periods after the 4 to 5 us budget.
     - Run the startup bench until the controller reports that tuning has ended plus at least four CCLK periods, fail when tuning has not ended, and judge the 588 to 612 mV window to the last time point.
     - ``test_startup_settles_within_five_microseconds`` in tests/test_control.py judges the window until four CCLK edges after RUN and fails when RUN does not come. The startup deck of the regulator top is not built yet.
   * - 6
     - Taking IOUT as the bench load's current lets charge from the 1 nF capacitor hide quiescent current in IIN minus IOUT.
     - Yes. If VOUT ends 10 mV lower after a 3 us window, the capacitor supplies 10 pC, which is 3.3 uA against the 10 uA row. A full 20 mV ripple swing would hide 6.7 uA.
     - Measure IOUT with a zero-volt source between the block's VOUT pin and the bench node that carries the 1 nF and the load, so the capacitor's charge cancels from IIN minus IOUT.
     - Not built yet (regulator top).

Review of plan version 3
------------------------

One reviewer worked through the limits, errors and mode changes of plan version 3, and the plan was changed for each of the five findings. The tests named below are in tests/test_control.py and run the control RTL against the behavioural regulator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix in the plan
     - Test or run
   * - 1
     - At ss and 0.5 mA each search trial started where the last one left VOUT, so the search kept a code far off the load, the quiver register saturated and the saturation timer re-acquired the same code every 5 us.
     - The engine runs its own fine loop after the search, steps back half a run on the reversal, and raises LOCKED only after the count has stayed between 6 and 25 for 16 periods.
     - ``test_search_bias_at_ss_locks_once``: LOCKED rises once over 40 us. ``test_startup_settles_within_five_microseconds``: 4.74 us at ss with 0.5 mA and 3.68 us with 1 mA. The engine study puts the slowest start-up at 8.48 us without the step back.
   * - 2
     - At sf_cold from 0.75 to 1 mA the charge step never ended, and in dropout the timer returned the block to the same charge step.
     - The charge ends on the first high decision or after 16 periods, and a full code with the count at 31 never re-acquires.
     - ``test_dropout_turns_every_segment_on`` at sf_cold with 1.1 mA: every segment on, one lock, and VOUT equal to its value with the array forced on.
   * - 3
     - At ss a 0.1 mA load step fired the 16-period timer before the first fine move could reach the gates, and the controller's loads of the old code landed inside the engine's trials.
     - The timer runs on LCLK, counts four CCLK periods with no move pending, and re-acquires from the present code. An owner flip-flop gives the gate register to one side at a time.
     - ``test_load_step_returns_to_the_window`` at every corner, with the testbench failing any run in which the gate register takes a code that its owner did not ask for. At ss the engine re-acquires after both steps and VOUT is back in the 3 % window after 9.76 and 11.12 us. At ff_hot the step back to 0.1 mA, a listed miss before the proportional segment, now returns after 3.37 us. At sf_cold it does not return within 30 us, and that case is a listed miss with three recorded attempts in the control logic datasheet, section Light-load step.
   * - 4
     - At tt the 1 mA deck started from the 0.5 mA code and VOUT stayed 60 mV low for the first 5 us.
     - Every steady-state deck starts from a state settled at its own load and checks that the quiver count starts between 6 and 25.
     - ``test_startup_settles_within_five_microseconds`` checks that the state a deck would start from, the code and quiver count at the judging edge of each start-up, has the count between 6 and 25 at every corner and load except the dropout at sf_cold and 1 mA. The decks themselves belong to the regulator top, which is not built yet.
   * - 5
     - At ff_hot and 0.1 mA the code was empty, underflow carried register by register to 3.8 mA, and in dropout overflow dropped the array from 344 to 88 Wq.
     - The 12-bit code saturates at empty and at full with no move and no move by 16, and the move by 16 follows the code that the gate register takes.
     - ``test_empty_code_makes_no_move_past_empty`` at ff_hot and fs_hot with 0.1 mA: the code stays empty, the count never jumps, and VOUT averages 599.9 and 600.2 mV. ``test_dropout_turns_every_segment_on`` for the full code.

Review of plan version 4
------------------------

One reviewer worked through the parts that plan version 4 changed, the leakage at ff_hot, the footer and the comparator, and the plan was changed for each of the five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix in the plan
     - Test or run
   * - 1
     - At sf_cold a flip-flop with 1 um PMOS needs 35 ns of clock-to-Q, so UP cannot pass a mux and a flip-flop in the 50 ns after the comparator fires, and shorter PMOS leak too much at ff_hot.
     - A proportional segment of one Wq follows UP with no logic, the count takes UP through a capture flip-flop and moves one period later, and count plus and minus one are computed during the period.
     - rtl/fast_control.v and the loop analysis in the control logic datasheet, section Quiver loop. ``test_light_load_stays_in_the_window`` holds 0.1 mA inside the 3 % window at every corner, 8.31 mV peak to peak at worst at ff_hot. The lvt cells' timing and leakage rows are listed in signoff/pending, and the fast_control bench at sf_cold belongs to the lvt layout, which is not built yet.
   * - 2
     - At ss CCLK passes one CLK high phase of 50 ns, and the hd flip-flop needs about 500 ns of clock pulse there, so the controller never loads the code.
     - A second replica of the hd flip-flop's shortest working pulse times CCLK's high phase.
     - The pacer's hd replicas and their minimum-pulse runs at every corner belong to the pacer (yanlay:todo:pacer in signoff/pending). The RTL's CCLK is one CLK high phase until then.
   * - 3
     - At ff_hot the kit's tap cell ties its ground rail to the substrate, so in the engine's rows the virtual ground is shorted to VSS and the footer does nothing.
     - The engine's rows share no ground rail with the always-on rows, and their taps tie the substrate to the true VSS.
     - The lvt tap cell, whose ties ``make check-tap`` checks in Magic's extraction (logic cell datasheet). LVS of fast_control with the virtual ground apart from VSS belongs to the engine's footer (yanlay:todo:engine_footer).
   * - 4
     - At ss a step from 0.5 to 1 mA fires the saturation timer, and the owner flip-flop hands the gate register to an engine still in reset, which writes an empty code. At wake-up the charge overwrites the retained code.
     - The engine takes the gate register only after power-up, reset release and a copy of the present code, and the charge turns segments on through a driver override.
     - rtl/fast_control.v puts the engine behind the footer's control, with isolation gates, a reset held for POWER_UP CLK periods and the charge as an override that leaves the code untouched. The testbench holds the engine's outputs and flip-flops at X while the footer is off. ``test_wake_up_keeps_the_codes`` keeps both codes at every corner, and ``test_reacquisition_from_the_gated_state`` takes the register back from the gated state at four corners (sf_cold is a listed miss).
   * - 5
     - At ff_hot five long-PMOS flip-flops with a clock buffer draw 1.52 uA at 10 MHz, and the pacer's divider sees every CLK edge, so the always-on logic overruns its dynamic budget by about 2 uA.
     - Only the capture flip-flop, the quiver register and the pacer's divider are clocked on every edge, and the rest sits behind clock gates.
     - rtl/fast_control.v clocks only EN's synchronizer, UP_L, the count's bit 0, the pacer's since counter and launch counter, and the reversal flip-flop in a dither on every edge, and the engine not at all while its footer is off. ``test_clock_edges_that_reach_each_flop_in_steady_state`` counts 8 to 20 of the 76 flip-flops clocked, 10.75 on average, over 64 steady LCLK edges at tt. The fast_control_current row belongs to the lvt layout.

Review of plan version 5
------------------------

One reviewer worked through the LCLK pipeline and the new lvt flip-flop of plan version 5, and the plan was changed for each of the five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix in the plan
     - Test or run
   * - 1
     - At fs_hot a 1 um wide keeper PMOS outruns a stack of two 0.42 um NMOS, so the ratioed latch of the new flip-flop is not written, and at ss 40 mV of mismatch can flip the ratio.
     - The latch PMOS stay 0.42 um wide and the write stacks are sized for a ratio of at least 3 at ss and fs_hot with 3 sigma of mismatch.
     - The second sizing of the lvt cells, with a Monte Carlo run of the write at ss and fs_hot, is not built yet.
   * - 2
     - At ss with a count path of 80 ns the replica misses every other edge, LCLK is CLK/2 and start-up comes near 5 us. A path near 70 ns ends inside the gating latch's aperture and gives runt LCLK pulses.
     - The count path is sized within about 65 ns at ss after extraction, and N comes from a replica monitor through two flip-flops and changes only between trials.
     - rtl/fast_control.v holds the monitor and the registered LCLK flag. ``test_startup_with_lclk_held_slower`` gives 7.18 and 7.51 us at ss and 0.5 mA with N held at 2 and 4 (listed misses), and 1.98 and 3.25 us at sf_cold. ``test_replica_end_anywhere_in_the_period`` finds no LCLK or CCLK phase shorter than 50 ns. The lvt_count_path row belongs to the lvt cells, which are not built yet.
   * - 3
     - At ss and 1 mA the decision reaches the engine one period after it was fired, so a two-period trial is judged on the code before it and the search ends at 76 Wq where it should reach 68 Wq.
     - A trial holds its code for three LCLK periods and is judged on the decision fired one period after the code was written.
     - The engine's TRIAL = 3. ``test_startup_settles_within_five_microseconds`` gives 3.68 us at ss and 1 mA and 1.37 to 4.74 us over all ten start-ups. The engine study gives 6.62 us at worst with two-period trials against 4.74 us with three.
   * - 4
     - At ss the hd replica ends at any phase of CLK, and inside the setup window of the gate register's load a fine move can reach the gates without its move by 16, or a carry can load only some of the 12 bits.
     - The pacer registers each replica's end on CLK one period ahead, and that one flag drives the clock gate, the gate register's load and the move by 16.
     - ``test_replica_end_anywhere_in_the_period`` sweeps DONE and the lvt replica's end over the CLK period in eight steps at tt, and every fine move of each run comes with its move by 16. ``test_check_finds_a_fine_move_without_its_move_by_16`` plants a move without it and the check finds 28.
   * - 5
     - At ff_hot the capture flip-flop and the quiver register take 1.8 uA, and the divider and replica overrun the pacer's 1 uA.
     - Only the count's lowest bit is clocked every edge, higher bits when they change, and the replica runs on one edge in sixteen.
     - rtl/fast_control.v gives each upper count bit its own clock gate and launches the replica on one LCLK edge in sixteen. ``test_few_flops_see_each_lclk_edge_in_steady_state`` at tt. The divider is a synchronous counter on CLK. The fast_control_current row belongs to the lvt layout.

Review of the engine's power domain
-----------------------------------

One reviewer, with the plan and the changed RTL, worked through the limits, errors and mode changes of the engine's power domain: the order of footer, reset and isolation, EN and RESET_B at every point of a power-up, a re-acquisition from the gated state, the hand-over with the engine off, the controller's new MOVED outputs, X from the engine, the early charge and the new clock gates. Findings 1, 2 and 5 rest on the reviewer's Icarus runs and the others on reading. A sweep of 128 runs of EN and RESET_B at eight points of each hold and around a re-acquisition, at tt and at ss with LCLK every second edge, found no further fault. We changed the RTL for eight of the findings and kept the design for two.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix in the RTL
     - Test or run
   * - 1
     - At ss, with CCLK every 15 CLK periods, a load that falls from 0.3 mA to 50 uA makes the saturation timer take the gate register back at an empty code, and the engine locks again in less than one CCLK period. No CCLK edge captures LOCKED low, the controller keeps RUN high, the hand-over that waits for RUN high against RUN_Q low never comes, and since the timer now runs only under the controller nothing fires again. VOUT falls to 0 V and stays there.
     - LOCKED_Q is captured low on the CCLK edge at which the engine takes the register back, so the controller drops RUN and loads the new code after the next lock.
     - ``test_a_quick_lock_after_a_take_is_handed_over`` at tt and ss: one take and one hand-over at tt, two and two at ss, ending at 598.7 to 600.2 and 599.4 to 600.2 mV with the footer off. A scratch run of the same RTL without the low capture ends at ss with the engine locked and VOUT at 0 V.
   * - 2
     - The early charge followed UP_L with no memory, so it turned every segment on again whenever VOUT dipped during the power-up hold, and the engine then ran its own charge for at least one more period. With a hold of eight CLK periods at tt and 1 mA the whole array switched on and off with VOUT between 495 and 691 mV.
     - A CHARGED flip-flop in the footer's control ends the early charge for good at the first high decision, the early charge runs on while the engine is still idle after its reset, and the engine goes past its own charge where CHARGED is set.
     - The start-ups and wake-ups of ``test_startup_settles_within_five_microseconds`` and ``test_wake_up_keeps_the_codes`` (1.07 to 4.64 us and 1.20 to 3.47 us). Longer holds than POWER_UP = 2 were not run again.
   * - 3
     - The timer's fire read the controller's MOVED on every LCLK edge, where the hd controller's outputs need not have settled, and drove the owner flip-flop and the re-acquisition flip-flop through two clock gates that could disagree.
     - The timer fires only on a CCLK edge, where the pacer's replica has let the controller settle.
     - RTL structure. The re-acquisition cases of ``test_reacquisition_from_the_gated_state`` and the load steps take the register back on CCLK edges; Icarus has no delays to show the failure itself.
   * - 4
     - The early charge was an AND of the owner flip-flop and the re-acquisition flip-flop, which change on the same edge at a take, so a skew between them could pulse every segment's gate driver.
     - The early charge needs FOOTER_ON, which is still low on the edge of a take, and every other term is steady then.
     - RTL structure; a zero-delay model shows no glitch either way.
   * - 5
     - A re-acquisition starts 3 to 4 CLK periods after the timer fires, after the footer's flip-flop and the hold, where the engine started on the same edge before, so the steps recover about 0.4 us later at tt, ss and sf_cold.
     - Kept. Turning the footer on ahead of the timer's fourth count would keep the engine powered in many periods that need no re-acquisition.
     - ``test_load_step_returns_to_the_window``: every case that returned before still returns, and the control logic datasheet gives the new and the old times.
   * - 6
     - EN's flip-flop had a clock gate that sampled the asynchronous EN, and PASS's gate read DONE, which arrives at any phase of CLK, so a runt pulse could split the one registered flag that the pacer relies on.
     - EN's synchronizer is on the free-running CLK, and PASS's gate opens wherever PASS may rise or must fall without reading DONE.
     - RTL structure; ``test_clock_edges_that_reach_each_flop_in_steady_state`` counts the synchronizer on every edge and PASS on 16 of 64.
   * - 7
     - The timer took its reversal from the comparator's UP against UP_L, a second sample of the raw decision outside the capture flip-flop with one more gate path after a decision that comes 11 to 36 ns into the period.
     - The reversal flip-flop holds the last UP_L and is clocked only when UP_L changes.
     - RTL structure. It sees every edge while the decision alternates, which ``test_clock_edges_that_reach_each_flop_in_steady_state`` lists among the nets allowed on every edge.
   * - 8
     - The engine's reset was released on the same CLK edge on which its clock gate passed its first pulse, a removal race at every power-up.
     - The engine's clock gate is enabled by AWAKE, so its first pulse comes one CLK edge after the release.
     - RTL structure; the testbench's monitor of X in the engine's flip-flops while its isolation is open.
   * - 9
     - An isolation gate left to synthesis could be mapped with an inverter on the engine's output, which floats while the footer is off and would draw crowbar current at ff_hot.
     - No change. The isolation gates are instances of isolate_low and isolate_high, black boxes in synthesis that map to lvt_isolate_low and lvt_isolate_high, whose enable cuts the only NMOS path that the floating input could open.
     - ``test_fast_control_maps_to_lvt_cells`` and ``test_each_domain_maps_apart`` count 20 and 2 isolation cells, all in always_on; the leakage study refuses an isolation gate outside always_on.
   * - 10
     - An earlier state of the testbench's model of the lost supply cleared the engine's flip-flops only on an X clock edge inside the hold, so 8 of 40 wake-ups with LCLK every 3 to 6 CLK edges reported unknown flip-flops, and a design that relied on that edge would have passed.
     - The testbench now lets the engine's own reset branch clear its flip-flops in the first period with the footer on, and only where the reset is low.
     - ``test_monitor_catches_an_engine_reset_released_with_the_footer`` and ``test_monitor_catches_isolation_that_opens_with_the_footer`` plant both faults and the monitors fail the runs; the reviewer's 40 wake-ups pass with the new model.

Switch currents used in the checks
----------------------------------

The operating points below come from ``studies/second_review/switch_current.sh`` and the drain sweeps from ``studies/second_review/switch_sweeps.sh``. Both write their decks and logs under build/. Case 4's acquisition model is ``studies/second_review/first_crossing.py``, which reads the ss sweep. Each run is one pfet_01v8_lvt finger, nf = 1, with its source on VIN. For the on current the gate is at 0 V and the drain at 0.582 V. For leakage the gate is at VIN and the drain at 0.6 V. Currents are per micrometre of width.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 16 16 12

   * - Corner
     - Bias
     - Finger width
     - L = 0.35 um
     - L = 0.5 um
     - Ratio
   * - sf_cold
     - on
     - 4 um
     - 0.98 uA/um
     - 0.30 uA/um
     - 3.3
   * - sf_cold
     - on
     - 10 um
     - 0.92 uA/um
     - 0.26 uA/um
     - 3.6
   * - ff_hot
     - on
     - 4 um
     - 9.03 uA/um
     - 5.39 uA/um
     - 1.7
   * - ff_hot
     - on
     - 10 um
     - 9.43 uA/um
     - 5.47 uA/um
     - 1.7
   * - fs_hot
     - off
     - 4 um
     - 104 nA/um
     - 18.2 nA/um
     -
   * - fs_hot
     - off
     - 10 um
     - 77 nA/um
     - 11.7 nA/um
     -

A sweep of the drain from 0 to 0.7 V at ss, 27 °C and 0.7 V gives the current shape used in case 4. At 0.6 V it gives 1.29 uA/um at L = 0.5 um with 4 um fingers. With Wq = 11 um that makes one quivering step about 14 uA at ss, and the same sweep at ff_hot gives about 53 uA. Both are above the 9 and 30 uA in the plan, section Quiver register, so the step sizes there should be taken from the switch array's own runs once it is built.
