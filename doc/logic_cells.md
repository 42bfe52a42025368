# Own lvt logic cells

Everything in the regulator that acts at the 10 MHz clock is built from our own cells of nfet_01v8_lvt and pfet_01v8_lvt, since sky130_fd_sc_hd needs about 1 us a step at ss and 0.7 V (the plan, section Own lvt logic). The price is leakage. An off pfet_01v8_lvt at L = 0.35 um leaks 330 nA/um at ff_hot, so the cells use long PMOS and short NMOS, with the lengths picked by the sizing study below. The set also holds a tap cell that ties the substrate to VSS on its own strap and a footer switch, which the acquisition engine's rows need for their virtual ground (the plan, section Leakage at ff_hot).

yanlay.logic draws every cell and writes its schematic from one set of parameters, and writes its LEF abstract from the same shapes. `make lvt` builds them into build/lvt, and `make views` copies the abstracts, the Liberty file and the Verilog models into views/lvt, where signoff's rebuilt check compares them with a fresh build.

## Cells

| Cell | Function | Ports | Width (um) | Devices | Area (um2) |
|---|---|---|---|---|---|
| lvt_inverter_1 | inverter | A Y | 2.30 | 2 | 6.26 |
| lvt_inverter_2 | inverter with two fingers a side | A Y | 3.68 | 4 | 10.01 |
| lvt_nand2 | NAND of A and B | A B Y | 3.68 | 4 | 10.01 |
| lvt_nor2 | NOR of A and B | A B Y | 3.68 | 4 | 10.01 |
| lvt_mux2 | A1 where S is high, else A0 | A0 A1 S Y | 9.66 | 12 | 26.28 |
| lvt_flop | D flip-flop on the rising CLK edge, cleared at once by RESET_B low | CLK D RESET_B Q | 20.70 | 26 | 56.30 |
| lvt_clock_gate | CLK gated by EN, which a latch holds while CLK is high | CLK EN GCLK | 14.26 | 18 | 38.79 |
| lvt_isolate_low | A AND EN, so low while EN is low | A EN Y | 4.60 | 6 | 12.51 |
| lvt_isolate_high | A OR NOT EN, so high while EN is low | A EN Y | 6.44 | 8 | 17.52 |
| lvt_footer | NMOS switch from VGND to VSS, gate ON | ON VSS | 4.14 | 4 | 11.26 |
| lvt_tap | n-well tap to VPWR, substrate tap to VSS | VSS VGND VPWR | 0.92 | 0 | 2.50 |

Every cell but the tap has the ports VGND, VNB, VPB and VPWR after its signals, in that order. VNB is the NMOS body (the substrate) and VPB the PMOS body (the n-well), as in the hd cells, so that a row with a virtual ground keeps its substrate on the true VSS. The areas are signoff's CELL.area_um2 figures from `make signoff`, rounded. Every PMOS is at L = 1 um and every device 0.42 um wide but the footer's, for the reasons in the sections Sizing and Attempts on the flip-flop's timing below.

The flip-flop is a master and a slave, each a clocked inverter into a node that an inverter reads, with a clocked two-input NAND of that inverter's output and RESET_B as its feedback. The master passes D while CLK is low and the slave passes the master while CLK is high. RESET_B low forces the master's feedback node high while CLK is high and the slave's while CLK is low, so Q falls at once whatever the clock does, and neither stage fights the other on the way. The clock gate is a latch of the same kind, transparent while CLK is low, followed by a NAND2 and an inverter. The isolation gates hold their output low (lvt_isolate_low, A AND EN) or high (lvt_isolate_high, A OR NOT EN) while EN is low. In both, EN cuts the only NMOS path that A's devices could open, so an input that floats while the engine's domain is off draws no crowbar current.

## Layout

Each cell is a gate matrix at the hd row height of 2.72 um. The NMOS diffusion runs along the bottom from y = 0.235 um and the PMOS diffusion along the top to y = 2.485 um, both 0.42 um wide, and poly columns cross both. The cells take the hd cells' rails, 0.48 um of metal 1 over local interconnect on both edges with a contact on every 0.46 um site, and the hd n-well from y = 1.305 um to 0.19 um beyond the top edge and both sides. They hold no taps, so rows need lvt_tap cells, as hd rows need the kit's. NSDM, PSDM and LVTN are drawn over the whole width of the cell through Magic's mask hints, in the same bands as the hd cells' implants, so that a cell merges with its neighbours and with the flipped row above. The kit's cells carry HVTP over their PMOS, which must keep 0.74 um from LVTN (lvtn.9), so our cells abut only each other and the own tap, never a kit cell.

A cell is written as two rows of tokens, one per diffusion, that name the net of each contact and the gate of each column, with marks for diffusion that runs on uncontacted and for a break. The clocked inverters of a latch share their clock columns with the feedback's clock devices (the input's NMOS clock with the feedback's PMOS clock, both on CKB or CLK), so no column has to split its gate between two nets.

Nets are routed on a grid of every contact and gate column on five horizontal tracks at y = 0.5, 0.93, 1.335, 1.745 and 2.22 um. Gate contacts sit on the middle three, which keep 0.19 um from the NMOS diffusion and 0.235 um from the PMOS diffusion (licon.14, and licon.9 with psdm.5a). The outer two lie over the diffusions, where a contact column lands on them directly. The router grows each net as a tree with Dijkstra's search over local interconnect, metal 1 and metal 2, at costs of 1, 1.6 and 5 per micrometre, and keeps metal nodes of different nets on one track 0.47 um apart. When a net finds no way it moves to the front of the order and the cell is routed again, and every tenth try starts from a shuffled order with a fixed seed, up to 400 tries. A cell that still does not route is placed again with its contacts 0.03 um and then 0.06 um further apart. In a sweep of one length for every PMOS from 0.35 to 1.5 um, that happened only to the flip-flop below 0.7 um. Every port ends on a metal 1 landing, since OpenROAD lands on a pin from above, and metal 2 is a last resort, since the router loses its vertical tracks over it. None of the cells as built uses metal 2.

The footer has four NMOS fingers of 0.65 um at L = 0.15 um between the rail VGND, which is the row's virtual ground, and a metal 1 strap VSS, with their gates on ON. A wider finger would bring its implant within 0.38 um of the tap's (nsdm.1). It leaves the PMOS row empty and keeps the n-well, so that a row's well runs on through it. The tap is two sites wide. Its P+ tap goes to a metal 1 strap labelled VSS above the lower rail and never touches that rail, and its N+ tap goes to VPWR. The kit's tapvpwrvgnd_1 ties its lower rail to the substrate, which in the engine's rows would short the virtual ground to VSS (the review of plan version 4, finding 3).

## Abstracts

The LEF abstract of each cell comes from the same shapes as its layout. It has the cell's outline on the unithd site with symmetry X Y R90, every port with all of its conductors on li1, met1 and met2, VPB on the n-well and VNB on the p-well as in the hd abstracts, and every other conductor as an obstruction. The abstracts say in their first line that yanlay.logic generated them.

## Sign-off

signoff/ldo.toml lists the cells under [library] as row cells with their abstracts, with VGND and VPWR joined by the level above and lvt_tap as the tap between which signoff places a row cell for DRC.

| Check | Result | Run |
|---|---|---|
| drc | pass for all eleven cells, each placed between lvt_tap cells, in the kit's KLayout deck and Magic's full rules | `make signoff` |
| lvs | pass for the ten cells with devices; lvt_tap open as a row of the tool (below) | `make signoff` |
| pex | pass for all eleven | `make signoff` |
| lef | pass, 33 items | `make signoff` |
| rebuilt | the committed views/lvt equal the build | `make signoff` |
| abutment, original | pass | `signoff run signoff/lvt_cells.toml --only abutment,original` in `make signoff` |
| tap ties | pass | `make check-tap` |
| untied_tap_well fault | caught by `make check-tap` | `make signoff`, check faults |

The figures are those of the run of `make signoff` on the tree as committed, and of the clean-clone CI run in the README.

The analog configuration runs no abutment or original check, so signoff/lvt_cells.toml, a configuration of kind cells with the same cells, runs those two alone with `signoff run signoff/lvt_cells.toml --only abutment,original`, and `make signoff` runs it before the main configuration. Its verdict is PARTIAL, since the other checks of that kind are left to signoff/ldo.toml or, like routed, logic, liberty and arcs, are not run on the cell set yet. The abutment check places every pair of cells in every flip and a cell against itself above and below, with lvt_tap, lvt_inverter_1 and lvt_flop as the neighbours in place of the kit's cells.

signoff's LVS fails lvt_tap with "the schematic holds no device", and a tap holds none. This stays open in signoff/pending as a row of the tool, and `make check-tap` stands in for it. It extracts the tap's GDS with Magic and passes only if the substrate is named VSS and the only other nodes are VGND and VPWR, so that an untied n-well, an open substrate tap or a short between the rails fails (yanlay/tapcheck.py, tests in tests/test_logic_cells.py). The fault untied_tap_well draws the tap without its N+ tap in a copy of the project, and signoff's faults check confirms that `make check-tap` then fails.

### Routing with OpenROAD

The hd rows and their routing come with yanlay.rows, which is not written yet. To see whether OpenROAD reaches the cells' pins at all, studies/logic_cells/openroad_smoke places a netlist of ten cells, one or two of each kind, with OpenROAD's own placer in rows with lvt_tap every 13 um, and routes it on the sky130hd tracks from met1 to met5. `openroad -exit -threads 1 studies/logic_cells/openroad_smoke/smoke.tcl` finished with no routing violation and no pin without an access point. A first version of the cells, with some ports on local interconnect only, failed there with "No access point for u4/A0 (lvt_mux2)", which is why every port now ends on a metal 1 landing. The run has no power grid, so it says nothing of the rails.

## Sizing

The own lvt cells use nfet_01v8_lvt at L = 0.15 um and pfet_01v8_lvt at a length that we pick per cell. An off pfet_01v8_lvt leaks far more than the NMOS, and its leakage falls steeply with length while its on-current falls with it (the plan, sections Own lvt logic and Leakage at ff_hot). So we swept the PMOS length of the inverter, the NAND2 and the flip-flop and chose each cell's length from the figures.

### What we ran

studies/logic_cells/sizing.py builds each cell's schematic from yanlay.logic at PMOS lengths of 0.35, 0.5, 0.7, 0.8, 0.9 and 1.0 um. It also derives a variant in which every PMOS becomes two devices of 0.35 um in series with the same gate. We added 0.8 and 0.9 um to the plan's four lengths, since the flip-flop's leakage crosses its limit between 0.7 and 1 um. Every ngspice run has its own folder under build/studies/logic_cells/sizing, with one thread and at most two runs at a time. The tables are in studies/logic_cells/sizing.md, and `python3 studies/logic_cells/sizing.py` regenerates them.

Each delay is 50 % to 50 % with the cell driving four copies of lvt_inverter_1 of the same variant. Every input comes from two lvt_inverter_1 of the same variant, and the second also drives three more inverters, so the input has a fan-out-of-four slope. The NAND2 switches A with B high. Leakage is the mean current from VPWR, with VPB on the same source, over the last microsecond of a 4 us hold, in every input state. The flip-flop's states are CLK, the stored value and D, each 0 or 1 with RESET_B high, and RESET_B low with CLK and D each 0 or 1.

The flip-flop's timing is the figure of lvt_flop_timing.

| Figure | Definition |
|---|---|
| Clock-to-Q | From CLK to Q at the flop's pins, 50 % to 50 %, with D settled 200 ns before the edge and Q driving four inverters |
| Setup time | The least lead of D before CLK at the pins at which Q still passes mid-rail within 1.1 times that clock-to-Q and stays there |
| Timing | The greater clock-to-Q plus the greater setup time, over D rising and falling |

The setup search tries four leads per round between a lead that fails (D changing 100 ns after CLK) and the 200 ns lead. It stops when the bracket is 1 % of the clock-to-Q, and gives up after ten rounds. The clock charge is the charge per 100 ns period that the flop and the inverter driving its CLK pin draw from their supplies at ff_hot, with D and Q held and CLK toggling at 10 MHz. It includes the leakage of both over the period.

### Results

| PMOS (um) | Inverter rise at sf_cold (ns) | Inverter leakage at ff_hot (nA) | NAND2 rise at sf_cold (ns) | NAND2 leakage at ff_hot (nA) |
|---|---|---|---|---|
| 0.35 | 1.67 | 174 | 1.94 | 346 |
| 0.5 | 6.75 | 14 | 8.04 | 28 |
| 0.7 | 16.3 | 3.96 | 19.2 | 7.92 |
| 0.9 | 28.1 | 2.0 | 32.6 | 3.99 |
| 1.0 | 34.6 | 1.56 | 39.8 | 3.11 |
| 2 x 0.35 in series | 6.04 | 48 | 6.86 | 96 |

| PMOS (um) | Timing at sf_cold (ns) | Timing at ss (ns) | Leakage at ff_hot (nA) | Leakage at fs_hot (nA) | Clock charge (fC) | At 10 MHz (nA) |
|---|---|---|---|---|---|---|
| 0.5 | 45.4 | 21.2 | 70.3 | 208 | 12.9 | 129 |
| 0.7 | 93.8 | 33.0 | 20.5 | 65.2 | 9.91 | 99 |
| 0.8 | 118 | 39.1 | 14.2 | 45.3 | 10.3 | 103 |
| 0.9 | 142 | 45.5 | 10.7 | 34.0 | 10.8 | 108 |
| 1.0 | 165 | 51.9 | 8.43 | 27.0 | 11.4 | 114 |
| 2 x 0.35 in series | 33.0 | 27.2 | 254 | 595 | 32.1 | 321 |

The rise is the slower edge at sf_cold from 0.5 um up. For the inverter and the NAND2 the worst leakage state is the one with every PMOS off. The flip-flop leaks most with CLK high, Q = 1 and D = 0. Its timing at tt, ff_hot and fs_hot stays under 21 ns at every length from 0.5 um. At 0.35 um the flip-flop does not work at fs_hot. With CLK high the master's feedback has to hold X low through three NMOS in series against two off PMOS of 0.35 um, and it loses. X drifts up within about 20 ns and the flop drops a stored 1.

Two short devices in series are no substitute for one long device. They cut the leakage of a single 0.35 um device by only 3.6 times, where one device of 0.7 um cuts it 44 times. That variant is fast, but its flip-flop leaks 254 nA at ff_hot against a limit of 15 nA.

### Chosen lengths

Every PMOS of every cell stays at 1 um, the longest length of the sweep. The flip-flop meets lvt_flop_leakage there with 8.43 nA, and misses lvt_flop_timing at ss (51.9 ns on the schematic, 97.8 ns extracted) and at sf_cold (165 ns, 319 ns extracted).

Shorter lengths buy speed with leakage that the block has no room for. The estimate of fast_control below puts its always-on part at 0.95 uA with every cell at 1 um, already over the plan's 0.7 uA, and the plan asks for about 1 um wherever the block's leakage study shows no room (the plan, section Leakage at ff_hot). At 0.7 um the inverter and the NAND2 switch about twice as fast at sf_cold, but they leak 2.5 times as much, and most of the always-on cells are such gates. For the flip-flop, 0.9 um meets the leakage row with 10.7 nA and meets the timing at ss on the schematic (45.5 ns), but the extracted flop at 0.9 um still takes 85.9 ns at ss (attempt 4 below), so it meets no row that 1 um misses. No length that keeps the leakage row comes near 50 ns at sf_cold, since 0.8 um still needs 118 ns on the schematic. So lvt_flop_timing stays listed as missed at ss and sf_cold with its figures, and the attempts below record what the lengths can and can't do.

### What these figures leave out

These are schematic runs without wiring, so the extracted cells are slower, and the extracted flip-flop's timing is about twice the schematic's at ss and sf_cold. The clock charge of 11.4 fC per period at 1 um means 114 nA per flip-flop at 10 MHz. That is about a third of the 300 nA per flip-flop that the review's run found for five long-PMOS flip-flops and a clock buffer (the review of plan version 4, finding 5). Our run has no wiring on CLK and CKB and no clock buffer beyond the one inverter, and we have not traced the rest of the difference. The study ran the NOR2, the mux, the clock gate and the isolation gates at no length, so their lengths follow from the inverter, NAND2 and flip-flop figures. The flip-flop leaks 27 nA at fs_hot at 1 um. lvt_flop_leakage is judged at ff_hot, so that figure does not count against the row, but it is the worst corner for the PMOS.

## Attempts on the flip-flop's timing

The flip-flop misses lvt_flop_timing, its worse clock-to-Q at a fan-out of four plus its worse setup, which must stay within 50 ns at every corner. With every PMOS at L = 1 um the extracted flop needs 97.8 ns at ss and 319 ns at sf_cold. The slow edges are the ones that pull a latch node up through two series PMOS of a clocked inverter, Z in the slave for a falling Q and X in the master for a falling D. The leakage row lvt_flop_leakage (at most 15 nA at ff_hot) binds every attempt. A variant that misses it is recorded but can't be chosen.

We made the attempts on the extracted flop with signoff's own bench. Each variant is a copy of the project with its lengths in SIZES for lvt_flop and lvt_clock_gate, built with `python3 -m yanlay.logic build/lvt` and run with `signoff sim signoff/ldo.toml lvt_flop --corner C`. `python3 studies/logic_cells/flop_attempts.py` does all of this and writes the tables, and every figure below comes from that run. The stacked PMOS (lp_stack) are the ten of the flop's clocked inverters and clocked feedbacks. The clock inverter and the two inverters from X to Y and from Z to Q keep lp.

### Results

Attempt 1 is the PMOS length study of the own lvt cells, which swept one length for every PMOS on the schematic. The reference row is the flop as that study left it, rerun through the same script, and it gives the figures that signoff reported before.

| Attempt | lp (um) | lp_stack (um) | Flop width (um) | Clock gate width (um) | ss timing (ns) | sf_cold timing (ns) | ff_hot timing (ns) | ff_hot leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| reference | 1.0 | 1.0 | 20.70 | 14.26 | 97.8 | 319 | 13.7 | 8.43 |
| 2 (A) | 1.0 | 0.5 | 16.56 | 12.42 | 51.2 | 153 | 7.39 | 57.9, missed |
| 3 (B) | 1.0 | 0.7 | 17.94 | 12.88 | 69.3 | 207 | 9.59 | 18.1, missed |
| 4 (C) | 0.9 | 0.9 | 19.78 | 13.34 | 85.9 | 272 | 11.7 | 10.7 |
| 5 (D) | 1.0 | 0.8 | 18.86 | 13.34 | 79.7 | 246 | 10.9 | 13.1 |
| 6 (E) | 0.8 | 0.8 | 18.40 | 12.42 | 76.2 | 235 | 10.3 | 14.2 |

The parts at the two slow corners are below, in ns.

| Attempt | Corner | Clock-to-Q, Q rising | Clock-to-Q, Q falling | Setup, D rising | Setup, D falling |
|---|---|---|---|---|---|
| reference | ss | 40.7 | 63.7 | 17.8 | 34.1 |
| reference | sf_cold | 105 | 175 | 28.0 | 144 |
| 2 (A) | ss | 35.5 | 35.1 | 14.8 | 15.7 |
| 2 (A) | sf_cold | 93.9 | 71.4 | 26.5 | 59.3 |
| 3 (B) | ss | 38.5 | 46.3 | 15.1 | 23.0 |
| 3 (B) | sf_cold | 99.6 | 114 | 30.1 | 93.6 |
| 4 (C) | ss | 37.5 | 56.8 | 14.4 | 29.1 |
| 4 (C) | sf_cold | 93.4 | 152 | 25.5 | 120 |
| 5 (D) | ss | 39.4 | 52.9 | 13.1 | 26.8 |
| 5 (D) | sf_cold | 103 | 138 | 24.2 | 108 |
| 6 (E) | ss | 34.1 | 50.4 | 12.6 | 25.8 |
| 6 (E) | sf_cold | 81.5 | 130 | 20.4 | 106 |

Shortening the stacks pays for itself in speed but costs leakage four times over. The worst held state at ff_hot is the same in every attempt (RESET_B, CLK and Q high, D low), and in it four stacked PMOS sit off with the full supply across them. These are the master's input clock device, both pull-ups of the master's feedback and the slave's input device on Y. Only the clock inverter's PMOS leaks there among the lp devices. So lp_stack = 0.7 um already gives 18.1 nA, and we didn't run lp = 0.9 um with lp_stack = 0.6 um, which lies between attempts 2 and 3 in the stack's length and so would leak more than 18.1 nA. Attempts 5 and 6 were chosen from that: 0.8 um is the shortest stack that stays inside 15 nA.

### Choice

We keep every PMOS of the flop and the clock gate at 1 um, the reference. Attempts 5 and 6 keep the leakage row and buy 19 to 26 % at ss and sf_cold, which still leaves the row missed by 1.5 to 4.7 times, and they raise the flop's worst-state leakage from 8.43 nA to 13.1 and 14.2 nA. The always-on part of fast_control already leaks more than the plan's 0.7 uA with its 58 flip-flops at 1 um (section Leakage of fast_control), so we don't spend leakage on a speed-up that doesn't meet the row, as the plan asks (the plan, section Own lvt logic). The timing at ss and sf_cold needs another flop structure, or a slower lvt clock at those corners, and the cell set as built has neither.

### Not met

No variant that keeps the leakage row meets lvt_flop_timing at ss or at sf_cold. The row stays listed as unmet with the reference's figures, 97.8 ns at ss and 319 ns at sf_cold against 50 ns, and with the best figures of the attempts, 76.2 ns and 235 ns from attempt 6. Lengths alone can't close it. Attempt 2 gives up the leakage row and still needs 51.2 ns at ss and 153 ns at sf_cold. At sf_cold the largest parts of attempt 6 are the falling Q (130 ns) and the falling D's setup (106 ns), both through the stacked pull-ups.

We ran no clock-gate bench at the attempts' lengths, so the clock gate's timing and leakage there are not measured. Its widths in the table come from the build.

## Characterisation

### Logic cells

Every logic cell is measured at a fan-out of four on its extracted netlist by the bench lvt_logic (benches/lvt_logic.sp, typed out by benches/lvt_logic.py). All cells share one deck, since the ngspice start-up alone costs about 5 s of CPU at each corner, and the whole bench takes about 50 s of CPU over the five corners. Each cell sits on a supply of its own. Its inputs come from lvt_inverter_1 drivers and its output drives four lvt_inverter_1, all on a second supply, so the cell's supply current holds only the cell's own charge. One input toggles at a time with the others held at the levels that let it through, and each input gets 500 ns per edge, which lets the slowest output settle at sf_cold.

A delay runs from the input's 50 % point to the output's, and "rise" and "fall" name the output's edge. The energy per transition is half the charge drawn over a rising and a falling edge, times VDD, with the cell's leakage over each 500 ns window taken off. We limit the time step to 0.5 ns, which keeps every figure within 1.5 % of a run at 0.05 ns at ff_hot.

The figures below come from `signoff sim signoff/ldo.toml lvt_logic --corner C`, one run for each corner. `signoff run` leaves the bench out, as no row uses it, so these tables are not remade in CI.

Rising output delay (ns)

| cell | input | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| lvt_inverter_1 | A | 5.4 | 12.2 | 2.5 | 50.7 | 3.0 |
| lvt_inverter_2 | A | 3.4 | 8.7 | 1.5 | 27.9 | 2.4 |
| lvt_nand2 | A | 5.8 | 13.2 | 2.7 | 57.5 | 3.1 |
| lvt_nand2 | B | 5.5 | 12.7 | 2.6 | 53.1 | 3.0 |
| lvt_nor2 | A | 12.6 | 28.0 | 5.9 | 124.6 | 6.0 |
| lvt_nor2 | B | 12.1 | 27.1 | 5.6 | 123.2 | 5.5 |
| lvt_mux2 | A0 | 10.1 | 26.7 | 4.1 | 64.2 | 12.7 |
| lvt_mux2 | A1 | 10.2 | 27.2 | 4.2 | 64.6 | 12.8 |
| lvt_mux2 | S | 12.7 | 33.8 | 5.0 | 79.5 | 14.5 |
| lvt_clock_gate | CLK to GCLK | 12.6 | 33.2 | 4.9 | 84.7 | 11.0 |
| lvt_isolate_low | A | 9.0 | 23.6 | 3.8 | 63.9 | 8.4 |
| lvt_isolate_low | EN | 9.6 | 25.0 | 3.9 | 64.8 | 9.0 |
| lvt_isolate_high | A | 8.1 | 19.3 | 3.5 | 63.7 | 6.0 |
| lvt_isolate_high | EN | 10.5 | 25.4 | 4.6 | 83.0 | 8.4 |

Falling output delay (ns)

| cell | input | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| lvt_inverter_1 | A | 3.1 | 8.7 | 1.2 | 13.1 | 4.6 |
| lvt_inverter_2 | A | 3.4 | 9.0 | 1.3 | 17.1 | 3.9 |
| lvt_nand2 | A | 5.3 | 17.1 | 1.7 | 15.4 | 11.5 |
| lvt_nand2 | B | 4.7 | 15.5 | 1.6 | 14.0 | 10.7 |
| lvt_nor2 | A | 3.3 | 9.3 | 1.3 | 13.2 | 5.6 |
| lvt_nor2 | B | 3.2 | 9.1 | 1.2 | 13.4 | 5.0 |
| lvt_mux2 | A0 | 13.4 | 32.9 | 5.6 | 80.0 | 12.3 |
| lvt_mux2 | A1 | 13.4 | 32.9 | 5.6 | 81.1 | 12.3 |
| lvt_mux2 | S | 13.9 | 35.8 | 5.6 | 107.7 | 11.3 |
| lvt_clock_gate | CLK to GCLK | 7.0 | 19.9 | 2.7 | 43.6 | 7.9 |
| lvt_isolate_low | A | 5.6 | 15.2 | 2.2 | 35.0 | 6.3 |
| lvt_isolate_low | EN | 5.9 | 16.0 | 2.4 | 40.6 | 6.5 |
| lvt_isolate_high | A | 10.6 | 27.1 | 4.3 | 75.6 | 9.3 |
| lvt_isolate_high | EN | 13.5 | 34.4 | 5.5 | 87.9 | 12.4 |

Energy per transition (fJ)

| cell | input | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| lvt_inverter_1 | A | 2.85 | 2.52 | 4.09 | 2.15 | 4.29 |
| lvt_inverter_2 | A | 3.04 | 2.71 | 4.32 | 2.27 | 4.53 |
| lvt_nand2 | A | 3.07 | 2.73 | 4.38 | 2.35 | 4.52 |
| lvt_nand2 | B | 2.94 | 2.61 | 4.21 | 2.23 | 4.37 |
| lvt_nor2 | A | 3.20 | 2.80 | 4.74 | 2.31 | 5.04 |
| lvt_nor2 | B | 3.01 | 2.70 | 4.29 | 2.28 | 4.54 |
| lvt_mux2 | A0 | 4.40 | 3.86 | 6.47 | 3.16 | 6.77 |
| lvt_mux2 | A1 | 4.40 | 3.87 | 6.49 | 3.16 | 6.78 |
| lvt_mux2 | S | 5.59 | 4.97 | 8.00 | 4.06 | 8.32 |
| lvt_clock_gate | CLK to GCLK | 5.04 | 4.56 | 7.12 | 3.79 | 7.34 |
| lvt_clock_gate | CLK with EN low | 0.95 | 0.88 | 1.31 | 0.68 | 1.34 |
| lvt_isolate_low | A | 3.89 | 3.49 | 5.51 | 2.94 | 5.76 |
| lvt_isolate_low | EN | 4.05 | 3.62 | 5.75 | 3.08 | 5.94 |
| lvt_isolate_high | A | 3.93 | 3.56 | 5.52 | 2.98 | 5.85 |
| lvt_isolate_high | EN | 5.14 | 4.57 | 7.43 | 3.76 | 7.85 |

The bench prints each figure as CELL_INPUT_delay_rise_ns, CELL_INPUT_delay_fall_ns and CELL_INPUT_energy_fj, for example nand2_b_delay_rise_ns, with clock_gate_gated_energy_fj for the gated clock. With PMOS at L = 1 um every rising edge at sf_cold is slow. An inverter takes 51 ns, a NOR2 125 ns and a mux2 from S 80 ns, so no path of more than about one gate fits the 50 ns half period there. The energy is highest at ff_hot and fs_hot, the corners of the highest VDD.

### Flip-flop

The bench lvt_flop (benches/lvt_flop.sp) drives CLK and D of each flop through lvt_inverter_1 and loads Q with four lvt_inverter_1. Clock-to-Q is taken with D settled 190 ns before the rising CLK edge. The setup time is the smallest lead of D before CLK, pin to pin, at which Q still reaches its midpoint within 1.1 times that clock-to-Q and ends at the new level. The hold time is the smallest delay of a D change after CLK at which Q still takes the old value within the same bound. Four flops are searched at once, one for each edge of Q in setup and in hold, by 11 rounds of bisection between -4 and +4 clock-to-Q, and a round that finds the long bound failing or the short bound passing withholds the timing figures. timing_ns is the worse clock-to-Q plus the worse setup.

leakage_na is the worst VPWR current of eight flops, one for each level of CLK, D and the stored value, each on a supply of its own with VPB joined to VPWR as in a row. We take it at RESET_B high and again at RESET_B low. Each flop's state is set by a nodeset that agrees with its inputs, and a flop found outside its state withholds the figure.

The figures come from `signoff sim signoff/ldo.toml lvt_flop --corner C`, one run for each corner.

| figure | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| clock-to-Q, Q rising (ns) | 15.3 | 40.7 | 5.9 | 105.5 | 13.3 |
| clock-to-Q, Q falling (ns) | 24.0 | 63.7 | 9.0 | 175.3 | 20.0 |
| setup, D rising (ns) | 5.9 | 17.8 | 2.6 | 28.0 | 8.4 |
| setup, D falling (ns) | 13.3 | 34.1 | 4.7 | 143.7 | 6.0 |
| hold, Q rising (ns) | -10.6 | -28.1 | -4.0 | -135.4 | -3.8 |
| hold, Q falling (ns) | -1.0 | -2.9 | -0.3 | 11.4 | -1.9 |
| timing_ns | 37.2 | 97.8 | 13.7 | 319 | 28.5 |
| leakage_na | 0.027 | 0.008 | 8.43 | 0.009 | 27.0 |

Two rows bind these figures.

| row | figure | limit | corners | result |
|---|---|---|---|---|
| lvt_flop_timing | lvt_flop.timing_ns | 50 ns | all five | met at tt, ff_hot and fs_hot; not met at ss (97.8 ns) and sf_cold (319 ns) |
| lvt_flop_leakage | lvt_flop.leakage_na | 15 nA | ff_hot | met, 8.43 nA |

The timing row fails at ss and sf_cold. At sf_cold a falling Q waits for the slave's node Z to rise through two series PMOS of L = 1 um, and a falling D waits for the master's X to rise the same way, which gives the 175 ns clock-to-Q and the 144 ns setup. The leakage at fs_hot is 27 nA, above the 15 nA that the row asks at ff_hot, but the row is not set at fs_hot.

### Footer

lvt_footer has four nfet_01v8_lvt fingers of 0.65 um at L = 0.15 um (yanlay.logic's SIZES). The bench lvt_footer (benches/lvt_footer.sp) takes its off-current with ON low, VGND at VDD and VSS at 0 V, and its on-resistance with ON at VDD and 1 uA from VGND to VSS. A current of 10 uA leaves the linear region at ss, so we use 1 uA.

| figure | value | run |
|---|---|---|
| off-current at ff_hot | 0.265 nA | `signoff sim signoff/ldo.toml lvt_footer --corner ff_hot` |
| on-resistance at sf_cold | 2.84 kOhm | `signoff sim signoff/ldo.toml lvt_footer --corner sf_cold` |

Like lvt_logic, this bench has no row and is run with `signoff sim`.

The sizing study (studies/logic_cells/footer.py, on the extracted lvt_inverter_1 and lvt_footer at sf_cold) runs parallel chains of three fan-out-of-four lvt_inverter_1 stages, all driven by the same edge, with the chain stages' VGND on one footer, against the same chains with VGND tied to VSS. The loads sit on VSS, so the cells on the footer are the chain stages, and one of them in each chain switches at any moment. The loss of speed is the worse of the rising and the falling chain delay.

| chains on one footer | cells on the footer | loss of speed |
|---|---|---|
| 16 | 48 | 3.1 % |
| 32 | 96 | 6.7 % |
| 44 | 132 | 9.6 % |
| 46 | 138 | 10.1 % |
| 64 | 192 | 14.7 % |

One footer cell serves 44 cells switching at the same moment, or 132 cells in chains of three, within the 10 % loss of speed (studies/logic_cells/footer_table.md holds the whole sweep). The study leaves out the capacitance of the virtual ground rail, which softens the current peaks, so the count errs low.

### Hand calculation

studies/logic_cells/hand_check.py compares the rising delay of lvt_inverter_1 at sf_cold from the fan-out-of-four bench with a hand calculation on the extracted netlist. C is the input capacitance of the four extracted loads, found from the charge of a ramp to VDD, plus the extracted wiring on the driver's output. I is the on-current of pfet_01v8_lvt W 0.42 L 1 with its gate and drain at 0 V and its source at 0.665 V, from an ngspice operating point. The bench's delay ends at the output's 50 % point, so we compare it with C V / 2 I.

| quantity | value |
|---|---|
| C | 8.71 fF (8.34 fF of load input, 0.37 fF of wiring) |
| I | 62.1 nA |
| C V / I | 93.4 ns |
| C V / 2 I | 46.7 ns |
| bench, `signoff sim signoff/ldo.toml lvt_logic --corner sf_cold` | 50.7 ns |
| bench over C V / 2 I | 1.09 |

The two agree within 10 %, well inside the factor of 2 that the check is there to catch. The energy gets the same kind of check. The C found at sf_cold, with about 1 fF more for the driver's own drain, gives C V^2 / 2 = 2.4 fJ at tt's 0.7 V, against the bench's 2.85 fJ. The bench is 16 % higher, and the calculation leaves out the short-circuit current during the input edge. C leaves out the driver's own drain capacitance, and the input slope from the driving inverter adds time, so the bench sits a little above the hand calculation. The on-current is 0.148 uA per um, below the plan's 0.23 uA per um at L = 1 um. We have not looked into the difference.

## Leakage table

We take each cell's static leakage from ngspice operating points of its extracted netlist (`signoff extract signoff/ldo.toml CELL`, with the schematic's port order) at the five corners. A combinational cell is taken in every input state. The flip-flop is taken with RESET_B high in every level of CLK and D and every stored Q, which gives eight states, and with RESET_B low (CLK and D low) as a ninth. The clock gate is taken with CLK low for both levels of EN, and with CLK high for both levels of EN and both latched values, which GCLK shows. The footer is taken with ON low and the full supply from VGND to VSS, the most its virtual ground can rise, so its figure is the current through the open switch. The tap has no device and no row.

Every state is one run in a folder of its own, two at a time with one thread each, 220 runs in all. The stored nodes of the flip-flop and the clock gate get a `.nodeset` for the state, and the run only counts once the output and the stored node sit within a tenth of the supply of the expected rail, so a latch that settled the other way fails the run instead of giving a figure. VPB is tied to VPWR and VNB to ground, so the figure is the whole current from the supply and includes the n-well junctions. The run is `python3 studies/logic_cells/leakage.py`, which writes views/lvt/leakage.csv (cell, state, corner, nA), and `python3 studies/logic_cells/leakage.py --summary` prints the table below. The table was made from the cells as yanlay.logic drew them at the time (PMOS L = 1 um everywhere, footer of four 0.65 um fingers), so it has to be run again whenever the sizing study changes a length.

| Cell | States | Worst at ff_hot (nA) | Worst state at ff_hot | Mean at ff_hot (nA) | Worst at fs_hot (nA) | Mean at fs_hot (nA) |
|---|---|---|---|---|---|---|
| lvt_inverter_1 | 2 | 1.56 | `A` | 0.802 | 5.0 | 2.5 |
| lvt_inverter_2 | 2 | 3.11 | `A` | 1.6 | 10 | 5.0 |
| lvt_nand2 | 4 | 3.11 | `A&B` | 0.806 | 10 | 2.5 |
| lvt_nor2 | 4 | 1.55 | `!A&B` | 0.935 | 4.95 | 2.95 |
| lvt_mux2 | 8 | 4.61 | `!A0&A1&S` | 2.94 | 14.7 | 9.19 |
| lvt_flop | 9 | 8.43 | `RESET_B&CLK&!D&Q` | 5.4 | 27 | 17 |
| lvt_clock_gate | 6 | 7.77 | `CLK&!EN&GCLK` | 5.24 | 24.7 | 16.5 |
| lvt_isolate_low | 4 | 3.16 | `A&EN` | 1.99 | 10 | 6.25 |
| lvt_isolate_high | 4 | 3.21 | `!A&EN` | 2.16 | 10 | 6.7 |
| lvt_footer (VGND to VSS, ON low) | 1 | 0.265 | `!ON` | 0.265 | 0.0133 | 0.0133 |

The worst state at fs_hot is the same as at ff_hot for every cell. The worst states are the ones that leave a single off PMOS with the whole supply across it, and fs_hot leaks about three times as much as ff_hot, since the fast PMOS sets the figure there. The footer's NMOS is the other way round, fast at ff_hot and slow at fs_hot.

## Liberty and Verilog models

`python3 -m yanlay.liberty views/lvt` reads the cells (names, ports, functions, widths) from yanlay.logic and the leakage from views/lvt/leakage.csv, and writes views/lvt/lvt_cells.lib and views/lvt/lvt_cells.v. Both name the command in their first line. It refuses a cell output without a function, a function that names a pin the cell does not have, and a missing leakage row at ff_hot, and it refuses a leakage table with a missing header, a wrong field count, an unknown cell, state or corner, a value that is not a finite current of zero or more, or a repeated row.

| Group | What the Liberty holds |
|---|---|
| library | ff_hot as the operating conditions (0.735 V, 85 C), nA and nW units, a voltage map of the supplies |
| every cell | area as width x 2.72 um, pg_pins for VPWR, VGND, VPB and VNB (the footer's VGND as its internal ground, and VSS) |
| inverters, NAND2, NOR2, mux, isolation gates | a plain function per output, with the unateness of each arc taken from the function's truth table |
| lvt_flop | an ff group (clocked_on CLK, next_state D, clear "!RESET_B"), a rising_edge arc from CLK and a clear arc from RESET_B |
| lvt_clock_gate | clock_gating_integrated_cell "latch_posedge", a latch group open while CLK is low, GCLK = CLK&IQ |
| lvt_footer, lvt_tap | dont_use |
| leakage | cell_leakage_power as the mean over the states, and a leakage_power group with its `when` for each state, all at ff_hot, in nW (the current times 0.735 V) |
| delays | one unit (1 ns) everywhere, from a 2 by 2 table of equal entries |

No timing is taken from this file. It has no input capacitances and no setup or hold constraints. We use a table of equal entries instead of a scalar table because ABC maps only with a timing template.

Yosys reads the Liberty with `read_liberty -lib` and without `-lib`, with no warning, and imports all eleven cells. `dfflibmap -liberty` maps the asynchronous-reset flip-flops to lvt_flop. ABC's default script for `abc -liberty` ends in `&nf`, which crashes on this library (Yosys reports "ABC failed with status B", a segmentation fault). Adding a buffer to a scratch copy of the library made it run, and the set has no buffer, so we map with the area mapper instead: `abc -liberty FILE -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;amap;topo"`. The Liberty names this script in its second line, and `yanlay.liberty.mapping()` gives the Yosys lines, optionally with cells kept out by `-dont_use`. With it, a small counter maps to lvt cells only (tests/test_liberty.py). OpenSTA 3.1.0 (`sta`) reads the Liberty with no warning. It also links fast_control mapped to these cells and reports its paths and leakage power with unit delays, which we ran as a cross-check only.

The Verilog models keep the cells' port order and carry the supply ports only when USE_POWER_PINS is defined. We chose this because Yosys netlists mapped to the Liberty have no supply connections. Icarus compiles the models with and without the define. The flip-flop clears at once on RESET_B low, the clock gate's latch is open while CLK is low, the footer is a `tranif1` from VGND to VSS when the supplies are in, and the tap is an empty module without them. The models have no delays.

## Leakage of fast_control

fast_control has two power domains, the always-on part and the acquisition engine behind its footer (control logic datasheet, section Power domains). We map rtl/fast_control.v to the lvt cells with the hierarchy kept (`synth -top fast_control`, then the mapping above), with rtl/clock_gate.v and rtl/isolation.v replaced by wrappers around lvt_clock_gate, lvt_isolate_low and lvt_isolate_high, and the isolation cells kept out of ABC's choice. Each RTL module then keeps its own cells, each wrapper instance counts as one cell of the module that holds it, and each module takes the domain that it sits under in the hierarchy. The study stops where that domain is not the one the plan gives the function. Each count is multiplied by the cell's leakage at ff_hot, with every cell in its mean state and with every cell in its worst state. The run is `python3 studies/logic_cells/fast_control_leakage.py`, which writes studies/logic_cells/fast_control_leakage.md.

| Function | Domain | Cells | Flip-flops | Mean (nA) | Worst state (nA) |
|---|---|---|---|---|---|
| enable flip-flop, engine's clock gate, early charge, segment outputs and LOCKED | always-on | 66 | 1 | 68 | 125 |
| isolation gates | always-on | 22 | 0 | 44 | 70 |
| footer's control | always-on | 55 | 6 | 79 | 144 |
| pacer | always-on | 183 | 21 | 309 | 528 |
| quiver register | always-on | 135 | 6 | 166 | 288 |
| gate register and owner flip-flop | always-on | 79 | 13 | 134 | 282 |
| saturation timer | always-on | 69 | 4 | 87 | 164 |
| capture flip-flops | always-on | 28 | 7 | 61 | 98 |
| always-on part | always-on | 637 | 58 | 949 | 1699 |
| engine | gated | 697 | 18 | 706 | 1343 |

The always-on part leaks 0.95 uA with its cells in their mean states and 1.70 uA with all of them in their worst, against the 0.7 uA of the plan (the plan, section Budgets), so the mean is about 36 % over. With the engine always powered and the gate register's compares in place it was 1.08 uA. The gate register took 491 nA then and takes 134 nA now, since the engine computes the fine steps and the controller tells the register which move its code makes. The pacer is now the largest part with a third of the total, from its 21 flip-flops and 12 clock gates, and the quiver register comes next. Most of the rest sits in NOR2 and inverter cells, because ABC's area mapper builds nearly everything from NOR2.

With its footer off the engine leaks only through the footer. At one lvt_footer for 132 cells in chains (section Footer) its 697 cells need six footers, which leak 1.6 nA at ff_hot, against the plan's 50 nA for the gated engine. With one footer for 44 cells it would be 16 footers and 4.2 nA. The isolation gates are counted in their static states only. With the footer off their inputs from the engine sit at neither rail, which no state of the leakage table covers.

Flattened, fast_control maps to 1,268 cells (1,596 nA mean), against 1,334 with the hierarchy kept. Flattening lets Yosys share logic across the boundary between the domains, which the two supplies do not allow, so the figure with the hierarchy kept is the one that counts. The estimate leaves out the footer's own area, the taps, wiring and the clock's energy, and the mean state is a plain mean over the states, not weighted by how long each state lasts.

## Not met or not done

| Item | State |
|---|---|
| lvt_flop_timing | missed at ss (97.8 ns) and sf_cold (319 ns) against 50 ns, listed in signoff/pending with the best attempt's figures |
| the mapped counter at sf_cold | differs from Icarus from period 4, a listed miss (yanlay:miss:lvt_counter_sf_cold) |
| always-on leakage of fast_control | 0.95 uA mean and 1.70 uA in the worst states against the plan's 0.7 uA, with the engine in its power domain and the gate register without compares; the pacer and the quiver register hold most of the rest |
| lvt_tap in signoff's LVS | open as a row of the tool, with `make check-tap` in its place |
| characterisation in CI | lvt_logic and lvt_footer run with `signoff sim` only, since `signoff run` leaves out benches that no row uses |
| routing in rows | only the OpenROAD smoke run above, with OpenROAD's placement and no power grid; the rows, the footer's use and the engine's rows with own taps are still to come (yanlay:todo:engine_footer) |
| clock gate at the attempts' lengths | not measured |
| Liberty | function-only, with leakage at ff_hot and a unit delay; signoff's models checks do not run on it |
