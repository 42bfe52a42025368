# Switch array sizing study

The switch array is the regulator's pass device. It is built from pfet_01v8_lvt fingers with their sources on VIN and drains on VOUT, split into segments that the gate drivers turn on one at a time. Every finger has the same channel length, L = 0.6 um, so the ratios between the banks hold at every corner and a carry or borrow of the controller never lowers the current (second review, case 3). The unit width Wq is 19.6 um. The cell is `switch_array`, drawn by yanlay.switcharray from the parameters in yanlay/cells/switch_array.py.

| Bank | Segments | Width of one segment | Fingers of one segment | Gate ports |
|---|---|---|---|---|
| coarse | 4 | 64 Wq, 1254.4 um | 128 of 9.8 um | G_C0 to G_C3 |
| medium | 4 | 16 Wq, 313.6 um | 32 of 9.8 um | G_M0 to G_M3 |
| fine | 4 | 4 Wq, 78.4 um | 8 of 9.8 um | G_F0 to G_F3 |
| quivering | 5, binary | Wq/4 to 4 Wq | one of 4.9 um, then 1, 2, 4 and 8 of 9.8 um | G_Q0 (Wq/4) to G_Q4 (4 Wq) |
| proportional | 1 | Wq, 19.6 um | 2 of 9.8 um | G_P |

The array holds 344.75 Wq, 6757.1 um of switch width in 690 fingers, plus 52 dummy fingers that are tied off.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | sources, body and the N+ well ring |
| VOUT | output | drains |
| G_C0 to G_C3, G_M0 to G_M3, G_F0 to G_F3 | input | thermometer banks, from the gate register's drivers; low turns a segment on |
| G_Q0 to G_Q4 | input | binary quivering bank, from the quiver register's drivers |
| G_P | input | proportional segment, from UP through its own driver |

## Layout

Eight main rows carry the coarse, medium and fine banks. Each row is split into three diffusions with an N+ tap column between them, since the latch-up rule LU.3 wants a well tap within 15 um of every P+ diffusion. In each row a coarse or medium segment has two runs placed as mirror images about the middle of the row, and the fine segments sit in the middle, one finger each. Every segment of these banks is spread over all eight rows, so each bank has its centroid in the middle of the array and sees the same wiring to VIN and VOUT. A ninth row at the bottom holds the quivering and proportional segments in two mirrored strips. The Wq/4 segment is one finger of 4.9 um in a diffusion of its own beside the right strip. Each strip ends in a dummy finger whose gate and both diffusions are on one net.

Each row has four metal 2 stripes over its fingers, VOUT, VIN, VOUT and VIN from the bottom, and a metal 4 twin of each stripe joined to it through metal 3 wherever no gate trunk passes. The VIN stripes end on a bus of metal 3 and metal 4 on the left, 8 um wide, and the VOUT stripes on a bus of the same size on the right. The ports VIN and VOUT are labelled at the middle of their buses. Every finger thus has about the same path from VIN to VOUT, whatever its place in the row. Each run of a gate net comes up through one via stack to a metal 3 trunk, and the trunks drop to one metal 2 track a gate net below the array, where the gate ports are labelled. An N+ ring on VIN closes around the array, and the VIN stripes tie it where they cross its left side.

The cell is 10,657 um2, well over the plan's 3,000 um2 budget for the array (section Budgets). At L = 0.6 um the diffusions alone take 6,470 um2. The regulator's 50,000 um2 limit still leaves room for it.

## Sizing

### Device figures

studies/switch_array/device_sweep.py runs one finger at each corner, length and finger width, and writes its figures beside itself as a table, Switch finger figures, and as device_table.csv. The table below is its 9.8 um finger at L = 0.6 um, the array's finger. The run that this page quotes took 25 s on this machine.

| Corner | On at VOUT 0.582 V | On at VOUT 0.6 V | Relative slope near 0.6 V | Leakage, gate at VIN, VOUT 0.6 V |
|---|---|---|---|---|
| tt | 1.86 uA/um | 1.65 uA/um | 7.48 /V | 0.0052 nA/um |
| ss | 1.03 uA/um | 0.933 uA/um | 6.34 /V | 0.0004 nA/um |
| ff_hot | 4.39 uA/um | 3.97 uA/um | 6.10 /V | 1.88 nA/um |
| sf_cold | 0.167 uA/um | 0.148 uA/um | 8.59 /V | 0.00001 nA/um |
| fs_hot | 4.81 uA/um | 4.33 uA/um | 6.26 /V | 6.31 nA/um |

### Length

The array must carry 1.05 to 1.20 mA at sf_cold with VOUT at 0.582 V, and its leakage at fs_hot flows into VOUT and sets the lightest load that the loop can still regulate. So the figure of merit is the on-current at sf_cold over the leakage at fs_hot. The table takes each length's 9.8 um finger from the device table and sizes the array for 1.125 mA before wiring.

| L | On at sf_cold | Leakage at fs_hot | Ratio | Width for 1.125 mA | Wq | Leakage at fs_hot |
|---|---|---|---|---|---|---|
| 0.35 um | 0.916 uA/um | 76.8 nA/um | 11.9 | 1228 um | 3.6 um | 94.3 uA |
| 0.4 um | 0.546 uA/um | 34.6 nA/um | 15.8 | 2061 um | 6.0 um | 71.4 uA |
| 0.5 um | 0.256 uA/um | 11.7 nA/um | 21.9 | 4392 um | 12.7 um | 51.3 uA |
| 0.6 um | 0.167 uA/um | 6.31 nA/um | 26.5 | 6718 um | 19.5 um | 42.4 uA |

Only 0.5 and 0.6 um stay under the 70 uA target, and 0.6 um gives the least leakage of the four lengths studied, so we take it. The price is area and gate charge. A coarse segment at L = 0.6 um has about 2.3 pF of gate at tt, and the proportional segment, whose gate moves every CLK period, about 40 fF.

### Finger width

Narrow fingers of pfet_01v8_lvt leak more per micrometre than wide ones. At L = 0.6 um the ratio above is 17.4 for 2.45 um fingers, 22.2 for 4.9 um, 26.5 for 9.8 um and 27.3 for 19.6 um. Fingers of Wq/2 come within 3 % of the widest, while fingers of Wq/4 would have cost about 20 % more leakage. So every segment is built of Wq/2 fingers and only the Wq/4 segment is one narrower finger. That finger carries about 12 % more per micrometre than the others at sf_cold, which makes the step from count 1 to 2 and from 3 to 4 about 0.22 Wq instead of 0.25 Wq. The code still rises at every step.

### Unit width

With L = 0.6 um, Wq = 19.6 um puts the extracted array at 1.127 mA at sf_cold. That is 6757 um of switch width, 0.6 % more than the 6718 um of the table. The wiring takes 0.4 % back at sf_cold, since the same fingers gave 1.132 mA when we extracted the first layout with capacitance only.

## Capacity margin and the leakage limit

The margin at sf_cold is 1.127 mA over 1.0 mA, 12.7 %. One coarse segment is 64 of 344.75 Wq, 18.6 % of the array, so the margin is smaller than one coarse segment's share and an open coarse segment takes the array below 1 mA. The margin is small because every micrometre added for margin leaks 6.3 nA at fs_hot. Sizing for the 1.20 mA top of the range would add 6.5 % of leakage, and the leakage sets the lightest load that can still be regulated (the plan, section Switch array). The fault coarse_switch_open checks the result, and the margin is not chosen for it.

## Strap drop

The cell asks signoff for wiring resistance as well as capacitance (`parasitics = "rc"` in signoff/ldo.toml), so Magic extracts the stripes, buses, vias and contacts as resistor networks and every bench runs on them. studies/switch_array/strap_drop.py then runs the extracted netlist from `signoff extract signoff/ldo.toml switch_array` at sf_cold with every gate at 0 V and 1.5 mA drawn from VOUT. It prints every node and takes, for each finger, the drop from the VIN pin to its source plus the rise from the VOUT pin to its drain.

| Run | Worst finger | On VIN | On VOUT | Mean over the 690 fingers |
|---|---|---|---|---|
| `python3 studies/switch_array/strap_drop.py`, 1.5 mA at sf_cold | 0.600 mV | 0.304 mV | 0.296 mV | 0.366 mV |
| `python3 studies/switch_array/strap_drop.py --corner tt --load-ma 11.9` | 4.18 mV | 2.12 mV | 2.06 mV | 2.90 mV |

The worst finger sees 0.6 mV at 1.5 mA against the 2 mV that we allowed. A first layout with 4 um buses and metal 2 stripes alone had 1.0 mV at 1.5 mA and 7.9 mV at 11.9 mA at tt, where it lost 5.5 % of the current. The metal 4 twins and the 8 um buses brought that down to the figures above. At tt the extracted array now carries 2.7 % less than the product of the device current and the drawn width (section Checks).

## Results

These figures come from `make signoff` on the working tree of this landing, run on this machine, which ended in SIGNOFF OPEN after 506 s with drc, lvs, pex and the three faults passing. signoff ran the `capacity` and `carry` benches on the extracted netlist with wiring resistance at the five corners.

| Corner | iout_ma, every gate at 0 V, VOUT 0.582 V | ileak_ua, every gate at VIN, VOUT 0.6 V |
|---|---|---|
| tt | 12.23 mA | 0.035 uA |
| ss | 6.85 mA | 0.0029 uA |
| ff_hot | 28.30 mA | 12.70 uA |
| sf_cold | 1.127 mA | 0.00007 uA |
| fs_hot | 30.84 mA | 42.66 uA |

The load_current row is met at every corner, with sf_cold the worst at 1.127 mA. The switch_leakage row is a stretch row. It gives 42.7 uA at fs_hot against 100 uA, inside the 70 uA target.

The carry bench holds VOUT at 0.6 V with every gate at VIN except the code under test, and takes each code's current less that of the array with every gate off. Each ratio is one segment over the finer code that a carry replaces.

| Row | Ratio | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| bank_ratio_coarse | G_C0 over G_M0 to G_M3 | 1.0009 | 1.0005 | 1.0015 | 1.0001 | 1.0017 |
| bank_ratio_medium | G_M0 over G_F0 to G_F3 | 1.0026 | 1.0017 | 1.0042 | 1.0005 | 1.0044 |
| bank_ratio_fine | G_F0 over G_Q4, code 16 | 1.0060 | 1.0034 | 1.0106 | 1.0008 | 1.0115 |
| bank_ratio_proportional | G_P over G_Q2, code 4 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |

All four rows hold 0.9 to 1.1 at every corner. The fine ratio is the farthest from 1. The fine segments are spread over the main rows, while G_Q4 sits in the bottom row, farther from the middle of the buses where VIN and VOUT are labelled, so G_Q4 sees a little more drop. A ratio above 1 means that a carry raises the current a little, never lowers it.

## Figures for the gate drivers

studies/switch_array/segment_figures.py runs the extracted netlist at the five corners and writes the table Segment figures of the extracted switch array beside itself. The run that this page quotes took 4 min 36 s. The step currents are taken at VOUT = 0.6 V against the array with every gate off.

| Corner | Wq/4 step, G_Q0 | Proportional segment, G_P |
|---|---|---|
| tt | 7.77 uA | 32.1 uA |
| ss | 4.58 uA | 18.2 uA |
| ff_hot | 18.1 uA | 76.6 uA |
| sf_cold | 0.80 uA | 2.89 uA |
| fs_hot | 19.5 uA | 83.4 uA |

The gate capacitance is the charge that each gate's own source gives while every gate ramps from VIN to 0 V in 100 ns with VOUT at 0.6 V, over VIN. It includes the channel, the overlaps and the extracted wiring.

| Segment | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| coarse, G_C0 | 2.31 pF | 2.05 pF | 3.27 pF | 1.88 pF | 3.61 pF |
| medium, G_M0 | 0.611 pF | 0.546 pF | 0.853 pF | 0.505 pF | 0.937 pF |
| fine, G_F0 | 159 fF | 143 fF | 219 fF | 132 fF | 240 fF |
| quivering, G_Q0 (Wq/4) | 13.4 fF | 12.2 fF | 17.4 fF | 11.4 fF | 18.7 fF |
| quivering, G_Q4 (4 Wq) | 152 fF | 136 fF | 212 fF | 125 fF | 233 fF |
| proportional, G_P | 39.7 fF | 35.7 fF | 54.9 fF | 33.1 fF | 60.1 fF |

That table lists every gate. The other coarse, medium and fine segments lie within 3 % of the ones shown. The single-finger device study gives 2.81 fF/um2 at tt for L = 0.6 um, which puts a coarse segment's 752.6 um2 of gate at 2.12 pF. The extracted 2.31 pF is 9 % more, which is the gate's poly beyond the diffusion, its contacts and its metal.

## Checks

| Check | What it does | Result |
|---|---|---|
| `make check-rings` | the array's 742 devices inside one closed N+ ring on VIN | pass |
| tests/test_switch_array.py, hand check | iout_ma at tt from `signoff sim` against the study's 1.86 uA/um at tt times each finger's drawn width, within 5 % | 12.23 mA against 12.57 mA, 2.7 % low, from the wiring loss |
| tests/test_switch_array.py, generator | L of 0.345 um refused with the model's 0.35 um rule, 0.35 um taken, segment widths, one length, trunk pitch, the spread banks' centroid | pass |
| fault coarse_switch_open | removes the vias from G_C0's drain columns to the VOUT stripes in the layout only | caught by load_current, 0.918 mA at sf_cold in signoff's fault run |

## Not done

- The gate drivers are not built, so the gate capacitances above are inputs to them and not yet checked against a driver bench.
- The array has no Monte Carlo run. The bank ratios are taken on the nominal models only.
- Current density in the stripes and vias is not checked. At fs_hot with VOUT held at 0.582 V and every gate at 0 V the array carries 30.8 mA, far above the 1 mA that it must ever carry in the regulator.
- The crossings outside the five corners were not run.
