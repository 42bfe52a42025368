# Comparator

The comparator decides whether the regulator's output is above or below the reference once per clock period. It is a double-tail latched comparator built only from nfet_01v8_lvt and pfet_01v8_lvt, laid out by yanlay from the parameters in `yanlay/cells/comparator.py`. It fires on the falling edge of CLK, so its decision has settled half a period before the rising edge at which the quiver register and the controller act on it (the plan, section Comparator).

## Circuit

While CLK is high both stages reset. The precharge devices pull DIP and DIN to VIN, which turns on the drive devices MD1 and MD2 and holds the latch outputs LP and LN low. The SR latch keeps the last decision through this half.

When CLK falls, the inverted clock CLKE turns on the first-stage tails MT1 and MT2, and the latch tails MLT1 and MLT2 turn on. DIP and DIN fall at rates set by the input pair, and the side that falls first releases its latch output first. The cross-coupled latch then regenerates, and the inverters MVN1/MVP1 and MVN2/MVP2 pull SET_B or CLEAR_B low. A NAND SR latch of own lvt devices turns that pulse into UP and UP_B.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 0.665 to 0.735 V |
| VSS | supply | ground and substrate |
| CLK | input | 10 MHz clock; a decision starts on each falling edge |
| INP | input | the regulator's VOUT |
| INN | input | VREF, 0.6 V |
| UP | output | high when INP is below INN, held until the next decision |
| UP_B | output | complement of UP |

| Devices | Role | Type | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|---|
| MIA, MIB | input pair, common centroid A B B A | n | 3.0 | 2.0 | 4 each |
| MID | pair dummies, gate VSS, both ends on TAIL | n | 3.0 | 2.0 | 1 at each end |
| MT1, MT2 | first-stage tail, gate CLKE, one at each end of the NMOS core row | n | 0.42 | 1.5 | 1 each |
| MP1, MP2 | precharge of DIP and DIN | p | 0.84 | 0.35 | 1 |
| MD1, MD2 | drive and reset of LP and LN from DIP and DIN | n | 0.84 | 0.5 | 2 |
| MLN1, MLN2 | latch NMOS, one strip | n | 0.84 | 0.15 | 1 |
| MLP1, MLP2 | latch PMOS, one strip around LTAIL | p | 0.84 | 0.35 | 2 |
| MLT1, MLT2 | latch tail, gate CLK, one at each end of the PMOS core row | p | 1.68 | 0.35 | 1 each |
| MCN, MCP | clock inverter making CLKE | n, p | 0.84, 1.26 | 0.15, 0.35 | 1, 2 |
| MVN1, MVN2, MVP1, MVP2 | inverters making SET_B and CLEAR_B | n, p | 0.84, 0.42 | 0.15, 0.35 | 2, 1 |
| MSN1 to MSN4, MSP1 to MSP4 | NAND SR latch | n, p | 0.84, 1.26 | 0.15, 0.35 | 2, 2 |

The input pair sets 24 um2 of gate on each side, for about 1.6 mV of sigma from the pair alone. The rest of the offset comes from the second stage, divided by the first stage's gain. The weak tail keeps the pair in weak inversion, where that gain is highest, and the drive devices carry two fingers so that the latch PMOS, whose mismatch dominated the last sizing, refer less of it to the input.

## Layout

The cell is five rows stacked from the bottom up, each in its own guard ring: the PMOS and NMOS devices of the SR latch and the clock inverter, then the PMOS core, the NMOS core and the input pair. The pair sits alone in its own P+ ring on VSS with its dummies. The NMOS rows have P+ rings on VSS and the PMOS rows N+ rings on VIN in their own n-wells, and an NMOS row lies between the two PMOS rows so that the n-wells keep their spacing.

Every strip brings its pins out on the side away from its gate contacts, so that no metal 1 stub crosses a gate level. Each row has one channel of metal 2 tracks on that side, and the two core rows face each other across their channels. Sources on a row's ring net rise straight to the ring, or drop onto its near side, instead of taking a track. DIP, DIN, LP, LN and TAIL take the tracks nearest the strips. Nets that leave a row run on metal 3 trunks, each placed where it adds least to its net's tracks, and the trunks of the five critical nets keep 2.5 um from every other trunk. In both core rows the drive, inverter and latch device of each half sit next to each other, and the two latch devices of each kind share one strip with their source in the middle, so that the cross-coupling runs in the gates' own local interconnect. The core rows are mirror images about the middle of the pair, and each pair of twin nets (DIP and DIN, LP and LN, CLEAR_B and SET_B, UP_B and UP) gets trunks placed as mirror images too. The pair's TAIL columns are joined in local interconnect under the pair. ABBA puts the A drains outside the B drains, so DIN's track in the pair's channel is drawn as long as DIP's. Every port is labelled on its metal 3 trunk.

| Figure | Value | Run |
|---|---|---|
| Area | 1092.7 um2 | `signoff run signoff/ldo.toml`, lvs |
| Wiring capacitance, whole cell | 132.2 fF | same run, pex |
| DRC (KLayout deck and Magic's full rules), LVS, extraction | pass | same run |
| Guard rings (pair, core_n and logic_n ptap on VSS, core_p and logic_p ntap on VIN) | pass | `make check-rings`, described in doc/ring_check.md |

The critical nets carry the following wiring after extraction. The figures are netcaps' sums over every capacitor on the net, ground and coupling, in the netlist of `signoff extract signoff/ldo.toml comparator`, and `tests/test_comparator_wiring.py` checks them.

| Net | Wiring (fF) | Last layout (fF) | Target |
|---|---|---|---|
| DIP | 7.86 | 10.4 | 3 |
| DIN | 7.85 | 9.0 | 3 |
| LP | 7.60 | 12.7 | 3 |
| LN | 7.62 | 13.0 | 3 |
| TAIL | 9.31 | 13.2 | 3 |

The last layout's column sums the same capacitors in the netlist that `signoff extract` gave for the last landing's tree. The five nets carry 13 to 41 % less wiring than there, and each pair of twins is matched within 0.02 fF, against 1.4 fF between DIP and DIN before. None meets the 3 fF target, and each is listed in signoff/pending. An extraction of the pair's row by itself, in a scratch run that is not in the tree, gave 3.2 fF on DIP, 2.4 fF on DIN and 5.3 fF on TAIL before any route to the other rows. Most of it is the drain and tail columns beside the 2 um gates and the 21 um tail strap, so with 24 um2 of gate a side the pair alone uses up the target. On LP and LN each gate or drain terminal with its stub and via costs 0.4 to 0.9 fF, and each net has seven of them in the two core rows. Reaching 3 fF there needs fewer terminals on the latch nets or a latch drawn as one custom cell without channel tracks.

## Results

Every figure below is from the extracted netlist (Magic, capacitance only), in `signoff run signoff/ldo.toml` unless the row says otherwise. Offset comes from the `offset` bench over 30 mismatch samples at tt. Delay, energy and supply current come from the `delay` bench, which first finds the trip point and then steps the input 1 mV either side of it, with 5 fF on each output. Delay runs from the falling CLK edge to the later output past 90 % of its swing. Energy is the charge from VIN over two whole periods, times VIN, per decision, and the supply current is the same charge over the same 200 ns. Leakage comes from the `leakage` bench in `signoff sim signoff/ldo.toml leakage --corner CORNER`, which holds CLK low after a decision and then high, and averages the supply current once it has settled. Switching is the supply current minus the mean of the two leakage figures.

| Figure | tt | ss | ff_hot | sf_cold | fs_hot | Target |
|---|---|---|---|---|---|---|
| Delay (ns) | 19.59 | 33.28 | 11.16 | 36.05 | 22.81 | 40 or less (row comparator_delay) |
| Energy per decision (fJ) | 236.3 | 187.1 | 457.3 | 138.7 | 592.7 | 100 or less at tt, goal 50 |
| Supply current at 10 MHz (uA) | 3.38 | 2.67 | 6.22 | 2.09 | 8.06 | 2 or less (row comparator_current) |
| Leakage, CLK held high (uA) | 0.019 | 0.002 | 1.90 | 0.001 | 3.93 | |
| Leakage, CLK held low (uA) | 0.016 | 0.001 | 1.84 | below 0.001 | 3.82 | |
| Switching (uA) | 3.36 | 2.67 | 4.35 | 2.09 | 4.19 | |

| Offset figure | Value | Target |
|---|---|---|
| Mean, 30 samples at tt | 0.15 mV | below 2 mV |
| Sigma, 30 samples at tt | 3.31 mV | 2.5 mV or less (specification's row: at most 5 mV) |
| Mean ± 3 sigma | -9.77 to 10.07 mV | within ±15 mV (specification's row) |

Both specification rows are met, and so is our comparator_delay row at all five corners. The comparator_current row is not met at any corner, and the sigma and energy targets are not met either. Each of these is listed in signoff/pending with its figure. At ff_hot and fs_hot the leakage alone is 1.9 and 3.9 uA, nearly all of it in the PMOS devices that sit off with VIN across them. The switching part is mostly the second stage's crowbar current, which flows from the latch tail through the latch PMOS and into the drive devices until DIP and DIN have fallen, and the pair's channel charge, which the precharge devices refill each period.

## Slow and cold crossings

We ran the delay bench once outside CI at the crossings of the slow processes with 0 °C and 0.665 V, with `signoff sim signoff/ldo.toml delay --corner CORNER --at temp=0 --at vdd=0.665`.

| Crossing | Delay | Supply current |
|---|---|---|
| sf, 0 °C, 0.665 V | 36.05 ns | 2.09 uA |
| ss, 0 °C, 0.665 V | no settled decision | not measured |

The sf crossing is the sf_cold corner itself, and gives the same figures. At ss, 0 °C and 0.665 V the later output does not settle within the 50 ns half period, so the bench prints no delay. That case is listed in signoff/pending as a miss.

## Sizing

The last landing left a cell whose first stage and latch were slow because of their wiring, so this one first redrew the layout as above and then sized on the extracted netlist. A schematic study with 3 fF of wiring added to each critical net (scratch runs, not in the tree) showed where the current goes. With the last landing's sizes at ff_hot, the PMOS devices leaked 1.97 uA with CLK held high and 2.57 uA with it held low. For the study's best sizing, a sensitivity run put 4.2 of its 4.7 mV of sigma on the latch PMOS. Whatever latch pull-up sf_cold needs passes 9 times as much current at fs_hot at L = 0.35 um, because the fs_hot to sf_cold ratio of pfet_01v8_lvt on-current is 9 at 0.35 um, 14 at 0.5 um and 24 at 1 um.

We made three attempts.

1. A PMOS-input second stage, with the drive devices as PMOS in series with the latch PMOS, NMOS reset devices on CLK and no latch tail, and with the first-stage tail stopped by two switches on SET_B and CLEAR_B once the latch had decided. With no crowbar path it drew 1.75 uA at ff_hot and 1.56 uA at fs_hot, with 94 fJ per decision at tt. The latch regenerated slowly, though, because the NMOS cross pair turns on only once LP and LN reach about 0.3 V against both PMOS stacks pulling up. The fastest sizing we tried took 37.4 ns at tt and 2.4 uA at ff_hot, and gave no settled decision at ss or sf_cold. These were scratch runs of an earlier state of this change, and are not in the tree.
2. The NMOS drive of the last landing with the same tail stop. The stop leaves DIP and DIN at 0.15 to 0.3 V, so the drive devices stay partly on while the latch tail holds the winning side high. With CLK held low the supply current at ff_hot rose to 5.4 uA, and to 10.4 uA at fs_hot. This too was a scratch run that is not in the tree.
3. The NMOS drive with no stop, sized step by step in `studies/comparator_sizing/compact_variants.json`. `python3 studies/comparator_sizing/delay_study.py studies/comparator_sizing/compact_variants.json tt,ss,ff_hot,sf_cold,fs_hot delay.sp,leakage.sp`, run from the project's root, builds, extracts and runs each variant. `offset_study.py` runs the offset bench over mismatch seeds 1 to 30, and we ran it for the last three variants only. Each variant adds one change to the one above it.

| Variant | Change | Delay tt, ss, ff_hot, sf_cold, fs_hot (ns) | Energy at tt (fJ) | Current ff_hot, fs_hot (uA) | Sigma (mV) |
|---|---|---|---|---|---|
| leak_trimmed | the schematic study's best sizing, each tail split in two halves | 25.05, 39.36, 14.79, 53.19, 25.35 | 219.8 | 5.57, 6.86 | |
| short_drive | drive L from 1 to 0.5 um, one finger | 22.76, 35.68, 13.05, 54.12, 22.26 | 201.3 | 5.13, 6.22 | |
| strong_clock | stronger clock inverter, for CLKE at sf_cold | 21.07, 35.17, 12.05, 45.40, 21.67 | 193.1 | 5.12, 6.41 | |
| strong_latch_tail | shorter first-stage tail, stronger latch tail and NAND PMOS | 18.82, 32.48, 10.39, 39.43, 21.10 | 203.4 | 5.43, 6.89 | 4.75 |
| double_drive | two drive fingers | 19.97, 34.10, 11.34, 39.35, 23.22 | 222.7 | 5.93, 7.75 | 2.89 |
| double_drive_strong_latch_tail | latch tail 1.68 um wide, the committed sizing | 19.59, 33.28, 11.16, 36.05, 22.81 | 236.3 | 6.22, 8.06 | 3.31 |

We kept the last row for its 4 ns of margin at sf_cold, at the cost of 0.4 mV of sigma against double_drive. Its figures agree with the sign-off run above. Meeting the current row needs a second stage without the crowbar path that still regenerates within 40 ns at sf_cold, which neither topology we tried gave.

## Check of the offset measurement

The offset bench searches for the trip point by bisection, and that method is ours, so `tests/test_offset_bench.py` checks it against a known source. A source in series with the INP gate on the schematic at tt, with no mismatch, reads as follows, in a run of that test's bench outside pytest on this tree.

| Source in series with INP | offset_mv |
|---|---|
| +10 mV | -9.98 |
| -10 mV | +9.98 |
| none | -0.02 |

offset_mv is INP minus INN at the pins where UP flips, so a source that raises the gate reads negative. With +60 mV in series the trip point lies outside the ±40 mV search range, and the bench prints no value and fails a measure of that name, so the run is void.
