# Comparator

The comparator decides whether the regulator's output is above or below the reference once per clock period. It is a double-tail latched comparator built only from nfet_01v8_lvt and pfet_01v8_lvt, laid out by yanlay from the parameters in `yanlay/cells/comparator.py`. It fires on the falling edge of CLK, so its decision has settled half a period before the rising edge at which the quiver register and the controller act on it (the plan, section Comparator).

## Circuit

While CLK is high both stages reset. The precharge devices pull DIP and DIN to VIN, which turns on the drive devices MD1 and MD2 and holds the latch outputs LP and LN low. The SR latch keeps the last decision through this half.

When CLK falls, the inverted clock CLKE turns on the first-stage tail MT and the latch tail MLT turns on. DIP and DIN fall at rates set by the input pair, and the side that falls first releases its latch output first. The cross-coupled latch then regenerates, and the inverters MVN1/MVP1 and MVN2/MVP2 pull SET_B or CLEAR_B low. A NAND SR latch of own lvt devices turns that pulse into UP and UP_B.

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
| MT | first-stage tail, gate CLKE | n | 0.42 | 1.0 | 1 |
| MP1, MP2 | precharge of DIP and DIN | p | 0.84 | 0.35 | 2 |
| MD1, MD2 | drive and reset of LP and LN from DIP and DIN | n | 0.84 | 1.0 | 2 |
| MLN1, MLN2 | latch NMOS | n | 0.84 | 0.15 | 1 |
| MLP1, MLP2 | latch PMOS | p | 0.84 | 0.35 | 2 |
| MLT | latch tail, gate CLK | p | 0.84 | 0.35 | 3 |
| MCN, MCP | clock inverter making CLKE | n, p | 0.42, 0.84 | 0.15, 0.35 | 1, 2 |
| MVN1, MVN2, MVP1, MVP2 | inverters making SET_B and CLEAR_B | n, p | 0.84 | 0.15, 0.35 | 2 |
| MSN1 to MSN4, MSP1 to MSP4 | NAND SR latch | n, p | 0.84 | 0.15, 0.35 | 2, 3 |

The input pair sets 24 um2 of gate on each side, for about 1.6 mV of sigma from the pair alone. The rest of the offset comes from the second stage, divided by the first stage's gain, and the weak tail keeps the pair in weak inversion where that gain is highest.

## Layout

The cell is three groups stacked from the bottom up. The input pair sits alone in its own P+ ring on VSS. The other NMOS devices share a second P+ ring, and every PMOS device sits in one N-well with an N+ ring on VIN. Each group has a channel of metal 2 tracks beside its row, and nets that leave a group run on metal 3 trunks. The two halves of the latch are mirrored about MT and MLT in their rows, which took the systematic offset of an earlier ordering from 1.74 mV to -0.21 mV in a nominal run on the extracted netlist. Every port is labelled on its metal 3 trunk.

| Figure | Value | Run |
|---|---|---|
| Area | 878.7 um2 | `signoff run signoff/ldo.toml`, lvs |
| Wiring capacitance | 150.0 fF | same run, pex |
| DRC (KLayout deck and Magic's full rules), LVS, extraction | pass | same run |
| Guard rings (pair and nmos ptap on VSS, pmos ntap on VIN) | pass | `make check-rings`, described in doc/ring_check.md |

## Results

Every figure below is from the extracted netlist (Magic, capacitance only). Offset comes from the `offset` bench over 30 mismatch samples at tt in `signoff run signoff/ldo.toml`. Delay and energy come from the `delay` bench in `signoff sim signoff/ldo.toml delay --corner CORNER`, which first finds the trip point and then steps the input 1 mV either side of it, with 5 fF on each output. Delay runs from the falling CLK edge to the later output past 90 % of its swing. Energy is the charge from VIN over two whole periods, times VIN, per decision.

| Figure | tt | ss | ff_hot | Target |
|---|---|---|---|---|
| Offset mean | 0.04 mV | | | below 2 mV |
| Offset sigma, 30 samples | 4.71 mV | | | 2.5 mV or less (specification's row: at most 5 mV) |
| Offset mean ± 3 sigma | -14.08 to 14.17 mV | | | within ±15 mV (specification's row) |
| Delay | 25.2 ns | 43.1 ns | 14.2 ns | 40 ns at ss |
| Energy per decision | 234 fJ | 178 fJ | 475 fJ | 50 fJ at tt |

The 30 offset samples range from -9.28 to 10.37 mV. At fs_hot the delay is 31.0 ns and the energy 600 fJ. At sf_cold (sf, 0 °C, 0.665 V) the bench gives no delay, because UP does not reach 10 % of VIN before CLK rises again.

Both specification rows of the comparator are met. Four design targets are not: the offset sigma target of 2.5 mV, the ss delay of 40 ns, the energy of 50 fJ, and a settled decision at sf_cold. Each is listed in signoff/pending as a miss.

## Check of the offset measurement

The offset bench searches for the trip point by bisection, and that method is ours, so `tests/test_offset_bench.py` checks it against a known source. A source in series with the INP gate on the schematic at tt, with no mismatch, reads as follows.

| Source in series with INP | offset_mv |
|---|---|
| +10 mV | -10.02 |
| -10 mV | +9.98 |
| none | -0.02 |

offset_mv is INP minus INN at the pins where UP flips, so a source that raises the gate reads negative. With +60 mV in series the trip point lies outside the ±40 mV search range, and the bench prints no value and fails a measure of that name, so the run is void.

## What the layout cost

The schematic first sized for this cell met every target before layout: 2.26 mV sigma, 37.7 ns at ss and 61.5 fJ at tt. That design also stopped the first-stage tail once the latch had decided. Those figures come from scratch runs that are not in the tree. Its layout put 10 to 16 fF of wiring on DIP, DIN, LP, LN and TAIL, several times the devices' own capacitance. At tt it took 52 ns, so at ss the decision never settled within the half period.

We tried three things. `studies/comparator_sizing/delay_study.py variants.json tt,ss` builds, extracts and times each variant of `variants.json`, and `offset_study.py` runs the offset bench over fixed mismatch seeds 1 to 30.

1. Dropping the tail stop and its three-input NOR, and mirroring the rows about the tails (variant first_schematic_sizes). This shortened the latch nets and removed the systematic offset, but left 43.0 ns at tt, and at ss the decision still did not settle.
2. Stronger latch, latch tail, inverters and NAND gates, with a stronger first-stage tail (variants strong_second_stage and strong_with_precharge). This brought ss to 37.7 and 39.0 ns, but the offset sigma of strong_with_precharge rose to 6.43 mV over seeds 1 to 30 (mean -1.21 mV), past the specification's 5 mV, because the latch now decides before the first stage has built up its gain.
3. Back to the weak first-stage tail, with longer drive devices of L = 1 um and two fingers (variant weak_tail_long_drive). This is the design above, with 4.71 mV sigma in the sign-off run and 43.1 ns at ss. `offset_study.py` on this variant gives the same 0.04 mV mean and 4.71 mV sigma as the sign-off run.

The next step is routing that keeps the latch and first-stage nets short, since the devices are not the limit. At 10 MHz the comparator draws about 2.3 uA at tt, 4.8 uA at ff_hot and 6.0 uA at fs_hot, which matters against the regulator's 10 uA quiescent row. We have not yet split that into leakage and switching.
