# Comparator

The comparator decides whether the regulator's output is above or below the reference once per clock period. It is a double-tail latched comparator built only from nfet_01v8_lvt and pfet_01v8_lvt, laid out by yanlay from the parameters in `yanlay/cells/comparator.py`. It fires on the falling edge of CLK, so its decision has settled half a period before the rising edge at which the quiver register and the controller act on it (the plan, section Comparator).

## Circuit

While CLK is high both stages reset. The precharge devices pull DIP and DIN to VIN, which turns on the drive devices MD1 and MD2 and holds the latch outputs LP and LN low. The SR latch keeps the last decision through this half.

When CLK falls, the inverted clock CLKE turns on the first-stage tails MT1 and MT2, and the latch tails MLT1 and MLT2 turn on. DIP and DIN fall at rates set by the input pair, and the side that falls first releases its latch output first. The cross-coupled latch then regenerates, and the inverters MVN1/MVP1 and MVN2/MVP2 pull SET_B or CLEAR_B low. A NAND SR latch of own lvt devices turns that pulse into UP and UP_B.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 0.665 to 0.735 V |
| VSS | supply | ground and substrate |
| CLK | input | 10 MHz clock; a decision starts on each falling edge. Every figure in this datasheet is taken with CLK from an ideal source with 0.1 ns edges. An lvt_inverter_2 does not drive the pin at sf_cold, where the comparator then never resets and keeps a wrong decision, so the block needs a stronger clock driver |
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
| MD1, MD2 | drive and reset of LP and LN from DIP and DIN | n | 0.84 | 0.5 | 6 |
| MLN1, MLN2 | latch NMOS, one strip | n | 0.84 | 0.15 | 1 |
| MLP1, MLP2 | latch PMOS, one strip around LTAIL | p | 0.84 | 0.35 | 3 |
| MLT1, MLT2 | latch tail, gate CLK, one at each end of the PMOS core row | p | 1.68 | 0.35 | 1 each |
| MCN, MCP | clock inverter making CLKE | n, p | 0.84, 1.26 | 0.15, 0.35 | 1, 2 |
| MVN1, MVN2, MVP1, MVP2 | inverters making SET_B and CLEAR_B | n, p | 0.84, 0.42 | 0.15, 0.35 | 2, 1 |
| MSN1 to MSN4, MSP1, MSP3 | NAND SR latch | n, p | 0.84, 1.26 | 0.15, 0.35 | 2, 2 |
| MSP2, MSP4 | NAND SR latch's hold pull-ups, gates on UP_B and UP | p | 0.42 | 1.0 | 1 |

The hold pull-ups of the SR latch only keep an output high between decisions, so they are long and narrow. That halves the SR latch's leakage. The delay also fell by 0.7 to 3.4 ns, which we put down to the falling output no longer fighting a strong PMOS. The input pair sets 24 um2 of gate on each side, for about 1.6 mV of sigma from the pair alone. The rest of the offset comes from the second stage, divided by the first stage's gain. The weak tail keeps the pair in weak inversion, where that gain is highest.

The drive devices must hold LP and LN low against the latch PMOS until DIP and DIN have fallen, so that the latch takes its decision from the first stage and not from its own mismatch. That balance is hardest at fs_hot, where the PMOS is strongest and the NMOS weakest. With too little drive the latch PMOS pull LP and LN up within a few nanoseconds of the edge and the latch regenerates on its own mismatch, so the drive devices carry six fingers. At sf_cold the latch PMOS's mismatch is most of what is left, and they carry three fingers to shrink it. Section Sizing gives the study behind both counts.

## Layout

The cell is five rows stacked from the bottom up, each in its own guard ring: the PMOS and NMOS devices of the SR latch and the clock inverter, then the PMOS core, the NMOS core and the input pair. The pair sits alone in its own P+ ring on VSS with its dummies. The NMOS rows have P+ rings on VSS and the PMOS rows N+ rings on VIN in their own n-wells, and an NMOS row lies between the two PMOS rows so that the n-wells keep their spacing.

Every strip brings its pins out on the side away from its gate contacts, so that no metal 1 stub crosses a gate level. Each row has one channel of metal 2 tracks on that side, and the two core rows face each other across their channels. Sources on a row's ring net rise straight to the ring, or drop onto its near side, instead of taking a track. DIP, DIN, LP, LN and TAIL take the tracks nearest the strips. Nets that leave a row run on metal 3 trunks, each placed where it adds least to its net's tracks, and the trunks of the five critical nets keep 2.5 um from every other trunk. In both core rows the drive, inverter and latch device of each half sit next to each other, and the two latch devices of each kind share one strip with their source in the middle, so that the cross-coupling runs in the gates' own local interconnect. The core rows are mirror images about the middle of the pair, and each pair of twin nets (DIP and DIN, LP and LN, CLEAR_B and SET_B, UP_B and UP) gets trunks placed as mirror images too. The pair's TAIL columns are joined in local interconnect under the pair. ABBA puts the A drains outside the B drains, so DIN's track in the pair's channel is drawn as long as DIP's. Every port is labelled on its metal 3 trunk.

| Figure | Value | Run |
|---|---|---|
| Area | 1138.5 um2 | `signoff run signoff/ldo.toml`, lvs |
| Wiring capacitance, whole cell | 140.8 fF | same run, pex |
| DRC (KLayout deck and Magic's full rules), LVS, extraction | pass | same run |
| Guard rings (pair, core_n and logic_n ptap on VSS, core_p and logic_p ntap on VIN) | pass | `make check-rings`, described in doc/ring_check.md |

The critical nets carry the following wiring after extraction. The figures are netcaps' sums over every capacitor on the net, ground and coupling, in the netlist of `signoff extract signoff/ldo.toml comparator`, and `tests/test_comparator_wiring.py` checks them.

| Net | Wiring (fF) | Target |
|---|---|---|
| DIP | 9.18 | 3 |
| DIN | 9.20 | 3 |
| LP | 9.44 | 3 |
| LN | 9.44 | 3 |
| TAIL | 10.37 | 3 |

Each pair of twins is matched within 0.02 fF. None meets the 3 fF target, and each is listed in signoff/pending. An extraction of the pair's row by itself, in a scratch run that is not in the tree, gave 3.2 fF on DIP, 2.4 fF on DIN and 5.3 fF on TAIL before any route to the other rows. Most of it is the drain and tail columns beside the 2 um gates and the 21 um tail strap, so with 24 um2 of gate a side the pair alone uses up the target. On LP and LN each gate or drain terminal with its stub and via costs 0.4 to 0.9 fF, and the six drive fingers and three latch fingers of each side put many of them on each net. Reaching 3 fF there needs fewer terminals on the latch nets or a latch drawn as one custom cell without channel tracks.

## Results

Every figure below is from the extracted netlist (Magic, capacitance only), in `signoff run signoff/ldo.toml` unless the row says otherwise. Offset comes from the `offset` bench over 30 mismatch samples, at tt for the specification's rows and at every corner for our own. Delay, energy and supply current come from the `delay` bench, which first finds the trip point and then steps the input 1 mV either side of it, with 5 fF on each output. Delay runs from the falling CLK edge to the later output past 90 % of its swing. Energy is the charge from VIN over two whole periods, times VIN, per decision, and the supply current is the same charge over the same 200 ns. signoff does not print the energy, so its row comes from the same bench in the sizing study's run of the cell's sizing (section Drive and latch, variant six_drive_three_latch). Leakage comes from the `leakage` bench in that run too, which holds CLK low after a decision and then high, and averages the supply current once it has settled. Switching is the supply current minus the mean of the two leakage figures.

| Figure | tt | ss | ff_hot | sf_cold | fs_hot | Target |
|---|---|---|---|---|---|---|
| Delay (ns) | 21.77 | 35.35 | 13.43 | 33.95 | 23.55 | 40 or less (row comparator_delay) |
| Energy per decision (fJ) | 311.5 | 240.3 | 568.7 | 159.4 | 741.9 | 100 or less at tt, goal 50 |
| Supply current at 10 MHz (uA) | 4.45 | 3.43 | 7.74 | 2.40 | 10.09 | 2 or less (row comparator_current) |
| Leakage, CLK held high (uA) | 0.014 | 0.001 | 1.45 | below 0.001 | 3.03 | 0.3 or less at ff_hot and fs_hot |
| Leakage, CLK held low (uA) | 0.013 | below 0.001 | 1.56 | below 0.001 | 3.28 | 0.3 or less at ff_hot and fs_hot |
| Switching (uA) | 4.44 | 3.43 | 6.23 | 2.40 | 6.94 | |

| Offset figure | Value | Target |
|---|---|---|
| Mean, 30 samples at tt | 0.31 mV | below 2 mV |
| Sigma, 30 samples at tt | 2.17 mV | 2.5 mV or less, aim 3.5 mV (specification's row: at most 5 mV) |
| Mean ± 3 sigma | -6.21 to 6.83 mV | within ±15 mV (specification's row) |

The specification's offset row names no corner, and signoff takes the samples of such a row at tt alone, so our own row comparator_offset_corners runs the same 30 samples at every corner.

| Corner | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Sigma (mV), 30 samples | 2.17 | 2.60 | 1.88 | 3.73 | 2.45 |

Both specification rows are met, and so are our comparator_offset_corners row at all five corners and our comparator_delay row, where ss is the slowest corner with 4.7 ns to spare. The mean and sigma targets at tt are met too. The comparator_current row is not met at any corner, and neither are the leakage and energy targets. Each of these is listed in signoff/pending with its figure. The six drive fingers and three latch PMOS fingers that the offset at every corner needs cost 1.1 uA at tt, 2.0 uA at ff_hot and 2.9 uA at fs_hot against the cell with two of each (section Drive and latch). Nearly all of that is switching, which we take for the second stage's longer crowbar, since the extra gate charge on DIP, DIN, LP and LN comes to some 0.2 uA by hand (four more drive gates of 0.42 um2 on each of DIP and DIN at about 8 fF/um2, both swung through 0.7 V in every period).

At ff_hot and fs_hot the leakage is 1.5 and 3.3 uA, all of it in PMOS devices at L = 0.35 um that sit off with VIN across them, as the next section shows. The switching part is mostly the second stage's crowbar current, which flows from the latch tail through the latch PMOS and into the drive devices until DIP and DIN have fallen, and the pair's channel charge. The section Kickback below puts that channel charge at about 29.6 fC a side, which the precharge devices refill from VIN each period, or some 0.59 uA at tt.

## Leakage by device group

`python3 studies/comparator_sizing/leakage_shares.py build/last_layout/schematic.spice build/comparator/comparator.spice --label before --label after` runs the leakage bench on the schematic with a 0 V source in series with every drain or source on VIN, and adds each source's current to its device's group (studies/comparator_sizing/leakage_shares.md, which also gives tt). Before is the cell with two drive and two latch PMOS fingers, whose schematic `make build` writes at commit 2052ac7 and which we copied to build/last_layout/schematic.spice, and after is the present cell. Each run's groups add up to the bench's own figure within 0.1 nA. A current counts against the device through which it leaves VIN, so with CLK low the tails row carries what the latch PMOS let through from the latch tails.

| Group | ff_hot, CLK high (uA), before, after | ff_hot, CLK low (uA), before, after | fs_hot, CLK high (uA), before, after | fs_hot, CLK low (uA), before, after |
|---|---|---|---|---|
| precharge MP1, MP2 | 0.00, 0.00 | 0.37, 0.37 | 0.00, 0.00 | 0.78, 0.78 |
| tails MLT1, MLT2 with the latch MLP1, MLP2 | 0.50, 0.51 | 0.37, 0.55 | 1.06, 1.08 | 0.78, 1.16 |
| inverters MVP1, MVP2 | 0.00, 0.00 | 0.18, 0.18 | 0.00, 0.00 | 0.36, 0.36 |
| clock inverter MCP | 0.47, 0.47 | 0.00, 0.00 | 0.97, 0.97 | 0.00, 0.00 |
| SR latch MSP1 to MSP4 | 0.47, 0.47 | 0.47, 0.47 | 0.98, 0.98 | 0.98, 0.98 |
| whole cell | 1.44, 1.45 | 1.38, 1.56 | 3.00, 3.03 | 2.90, 3.28 |

The third finger of each latch PMOS lets 0.18 uA more through the latch tails at ff_hot and 0.38 uA more at fs_hot while CLK is low. Every PMOS that is off with VIN across it and still at L = 0.35 um must turn on fast at sf_cold and ss, where the cell has 6.0 and 4.7 ns of margin. The section Sizing gives what each of them costs at L = 0.5 um, which is why the leakage target of 0.3 uA is not met.

## Kickback

`signoff sim signoff/ldo.toml kickback --corner tt` runs benches/kickback.sp on the extracted netlist. It drives INP and INN at 0.6 V ± 5 mV, each through its own 0 V sensing source, swaps them in the middle of each reset half so that UP alternates, and integrates each source's current over the evaluation half from the falling CLK edge and over the reset half that follows. Charge is positive from the source into the pin. The figure is the largest of four decisions, two of each sign.

| Figure at tt | Charge (fC) |
|---|---|
| Into INN, evaluation half | +29.62 |
| Into INP, evaluation half | +29.59 |
| Into INN, reset half | -30.59 |
| Into INP, reset half | -30.55 |

Each decision draws about 29.6 fC from each input while the pair's channel forms, and the reset half gives it back. In each decision the two inputs differ by about 0.7 fC, with the sign of the outcome. The reset figures also carry about 1 fC from the 10 mV swap, which is the pins' own 95 fF of capacitance. For the regulator, VREF must hold its level while it supplies this charge, so a reference with C of decoupling steps by 29.6 fC / C during each decision, about 3 mV on 10 pF. tests/test_kickback_bench.py checks the bench against a known 20 fF capacitor stepped by 0.5 V at each falling CLK edge on the schematic, which moves the INN figure by -10.00 fC and leaves INP alone.

## Crossings

Outside CI we ran the benches once at crossings that the plan names (section Operating conditions and corners), slow and cold with `signoff sim signoff/ldo.toml delay --corner ss,sf_cold --at temp=0 --at vdd=0.665`, and fast and hot at low supply with `signoff sim signoff/ldo.toml offset --corner fs_hot,ff_hot --at vdd=0.665 --samples 30`.

| Crossing | Bench | Figure |
|---|---|---|
| sf, 0 °C, 0.665 V | delay | 33.95 ns, 2.40 uA |
| ss, 0 °C, 0.665 V | delay | no settled decision, and wrong decisions on some samples |
| fs, 85 °C, 0.665 V | offset | sigma 3.90 mV, mean ± 3 sigma within -11.04 to 12.33 mV |
| ff, 85 °C, 0.665 V | offset | sigma 2.17 mV |

The sf crossing is the sf_cold corner itself, and gives the same figures as the sign-off run. At ss, 0 °C and 0.665 V UP rises in 39.0 ns and UP_B rises in 37.7 ns, but UP_B takes 64.9 ns to fall and UP does not fall within the half period, so the bench prints no delay. The decision is not only late there. With INN held at 0.6 V and INP swept (runs that are not in the tree), some mismatch samples trip far from VREF and others hold a wrong decision, so a regulator with this comparator does not keep its output within 3 % at this crossing. The offset bench moves INP and INN together about the common mode and does not show it. We have not traced which stage is at fault. The case stays listed in signoff/pending as a miss. Fast and hot at low supply, the offset stays within the 5 mV of row comparator_offset_corners, though fs at 0.665 V is the worst case we ran.

## Sizing

### Drive and latch

The drive devices hold LP and LN low while the latch tails pull them up through the latch PMOS, and they let go as DIP and DIN fall, so the latch should regenerate only once the first stage has built its difference. With two drive fingers that held at tt but not at fs_hot, where the PMOS is strongest and the NMOS weakest. In a transient of that cell at fs_hot with 1 mV at the input (a scratch run, not in the tree), LP minus LN reached 22 mV 15 ns after the edge while DIP minus DIN was still below 1 mV, so the latch decided on its own mismatch. At the start of each decision DIP and DIN also rise 0.1 to 0.3 V above VIN while the pair's channel forms, with a step between them of the wrong sign and up to twice the input, which delays the first stage's gain at every corner. A sensitivity run that kept mismatch on one device group at a time (scratch runs, not in the tree) gave, with four drive fingers and two latch fingers, 4.6 of 4.9 mV at sf_cold on the latch PMOS, and 1.5 mV on the pair at sf_cold and fs_hot.

`python3 studies/comparator_sizing/offset_study.py studies/comparator_sizing/drive_latch_variants.json 30 sf_cold,fs_hot` and `python3 studies/comparator_sizing/delay_study.py studies/comparator_sizing/drive_latch_variants.json tt,ss,ff_hot,sf_cold,fs_hot delay.sp,leakage.sp`, run from the project's root, give the figures below on each variant's extracted layout. The wiring is the delay study's netcaps sum for LP and LN.

| Variant | Drive, latch PMOS fingers | Sigma sf_cold, fs_hot (mV) | Delay tt, ss, ff_hot, sf_cold, fs_hot (ns) | Current ff_hot, fs_hot (uA) | LP, LN wiring (fF) |
|---|---|---|---|---|---|
| two_drive_two_latch | 2, 2 | 5.33, 7.69 | 18.92, 31.79, 10.88, 36.06, 19.41 | 5.73, 7.16 | 7.60, 7.62 |
| four_drive_two_latch | 4, 2 | 4.91, 3.10 | 20.73, 34.24, 12.42, 36.21, 22.00 | 6.48, 8.33 | 8.34, 8.31 |
| three_drive_four_latch | 3, 4 | 3.91, 7.00 | 19.02, 31.65, 11.16, 31.63, 19.92 | 7.00, 8.90 | 9.18, 9.38 |
| four_drive_four_latch | 4, 4 | 2.76, 3.46 | 19.52, 32.17, 11.69, 31.09, 20.70 | 7.36, 9.50 | 8.64, 8.80 |
| four_drive_four_latch_narrow_tail | 4, 4, latch tails 0.84 um wide | 5.29, 3.58 | 20.78, 34.64, 12.38, 38.95, 22.13 | 6.08, 7.92 | 8.65, 8.86 |
| four_drive_wide_latch | 4, 2 of 1.68 um | 3.25, 5.02 | 19.86, 32.64, 11.90, 30.30, 21.00 | 7.27, 9.31 | 8.83, 8.84 |
| four_drive_three_latch | 4, 3 | 3.97, 3.66 | 20.21, 33.39, 12.07, 33.61, 21.46 | 7.04, 9.06 | 8.91, 8.96 |
| six_drive_three_latch | 6, 3 | 3.73, 2.45 | 21.77, 35.35, 13.43, 33.95, 23.55 | 7.74, 10.09 | 9.44, 9.44 |

More drive fingers mend fs_hot, and more latch PMOS area mends sf_cold, where the latch's mismatch is the larger part. The balance at fs_hot falls off a cliff rather than a slope. Three drive fingers against four latch fingers are back at 7.00 mV, and a latch of two 1.68 um fingers, stronger per micrometre than four of 0.84 um, is back at 5.02 mV. The narrow latch tails save current but leave sf_cold at 5.29 mV and 1 ns from the delay row. Four latch fingers leave LP 0.16 fF above LN, past the 0.1 fF that tests/test_comparator_wiring.py allows between twins, while three keep them within 0.05 fF. We take that for the longer gate runners of the cross-coupled strip and have not traced it. At fs, 85 °C and 0.665 V, a crossing that the plan names, scratch runs of the same offset study gave 7.32 mV for four_drive_three_latch and 8.83 mV for four_drive_four_latch, so four drive fingers sit at the edge of the cliff. The cell takes six_drive_three_latch, which gives 3.90 mV there (section Crossings).

### Earlier attempts on the current

Before commit 8edaeb7 the cell's first stage and latch were slow because of their wiring, so that commit first redrew the layout as above and then sized on the extracted netlist. A schematic study with 3 fF of wiring added to each critical net (scratch runs, not in the tree) showed where the current goes. With the sizes from before the redraw at ff_hot, the PMOS devices leaked 1.97 uA with CLK held high and 2.57 uA with it held low. For the study's best sizing, a sensitivity run put 4.2 of its 4.7 mV of sigma on the latch PMOS. Whatever latch pull-up sf_cold needs passes 9 times as much current at fs_hot at L = 0.35 um, because the fs_hot to sf_cold ratio of pfet_01v8_lvt on-current is 9 at 0.35 um, 14 at 0.5 um and 24 at 1 um.

The redraw made three attempts.

1. A PMOS-input second stage, with the drive devices as PMOS in series with the latch PMOS, NMOS reset devices on CLK and no latch tail, and with the first-stage tail stopped by two switches on SET_B and CLEAR_B once the latch had decided. With no crowbar path it drew 1.75 uA at ff_hot and 1.56 uA at fs_hot, with 94 fJ per decision at tt. The latch regenerated slowly, though, because the NMOS cross pair turns on only once LP and LN reach about 0.3 V against both PMOS stacks pulling up. The fastest sizing we tried took 37.4 ns at tt and 2.4 uA at ff_hot, and gave no settled decision at ss or sf_cold. These were scratch runs of an earlier state of that work, and are not in the tree.
2. The NMOS drive from before the redraw with the same tail stop. The stop leaves DIP and DIN at 0.15 to 0.3 V, so the drive devices stay partly on while the latch tail holds the winning side high. With CLK held low the supply current at ff_hot rose to 5.4 uA, and to 10.4 uA at fs_hot. This too was a scratch run that is not in the tree.
3. The NMOS drive with no stop, sized step by step in `studies/comparator_sizing/compact_variants.json`. `python3 studies/comparator_sizing/delay_study.py studies/comparator_sizing/compact_variants.json tt,ss,ff_hot,sf_cold,fs_hot delay.sp,leakage.sp`, run from the project's root, builds, extracts and runs each variant. `offset_study.py` runs the offset bench over mismatch seeds 1 to 30, and we ran it for the last three variants only. Each variant adds one change to the one above it. The file gives the SR latch's hold pull-ups the NAND's own size in every variant, as those layouts drew them.

| Variant | Change | Delay tt, ss, ff_hot, sf_cold, fs_hot (ns) | Energy at tt (fJ) | Current ff_hot, fs_hot (uA) | Sigma (mV) |
|---|---|---|---|---|---|
| leak_trimmed | the schematic study's best sizing, each tail split in two halves | 25.05, 39.36, 14.79, 53.19, 25.35 | 219.8 | 5.57, 6.86 | |
| short_drive | drive L from 1 to 0.5 um, one finger | 22.76, 35.68, 13.05, 54.12, 22.26 | 201.3 | 5.13, 6.22 | |
| strong_clock | stronger clock inverter, for CLKE at sf_cold | 21.07, 35.17, 12.05, 45.40, 21.67 | 193.1 | 5.12, 6.41 | |
| strong_latch_tail | shorter first-stage tail, stronger latch tail and NAND PMOS | 18.82, 32.48, 10.39, 39.43, 21.10 | 203.4 | 5.43, 6.89 | 4.75 |
| double_drive | two drive fingers | 19.97, 34.10, 11.34, 39.35, 23.22 | 222.7 | 5.93, 7.75 | 2.89 |
| double_drive_strong_latch_tail | latch tail 1.68 um wide, the last layout's sizing | 19.59, 33.28, 11.16, 36.05, 22.81 | 236.3 | 6.22, 8.06 | 3.31 |

We kept the last row for its 4 ns of margin at sf_cold, at the cost of 0.4 mV of sigma against double_drive. Meeting the current row needs a second stage without the crowbar path that still regenerates within 40 ns at sf_cold, which neither topology we tried then gave.

Commit 6614753 made four more attempts, the first three on a second stage that regenerates with NMOS devices only, as the plan asks (section Comparator), and the fourth on the PMOS lengths of the double tail.

The NMOS attempts are schematic runs with 3 fF of wiring on every internal net, the same assumption as the schematic study above. `python3 studies/comparator_sizing/nmos_regeneration.py studies/comparator_sizing/nmos_regeneration.json --seeds 30`, run from the project's root, writes each variant's netlist and runs the project's delay and leakage benches on it at the five corners, and the offset bench over mismatch seeds 1 to 30 at tt. Their precharge devices are at L = 0.5 um or more, and the input pair has 12 um2 of gate a side (3.0 by 1.0 um, four fingers), half the committed pair. Where the delay bench finds no decision, the table gives the energy and current that the same run's log prints, over periods whose outputs did not settle. The study also prints the loser's lowest voltage on SET_B or CLEAR_B during a decision, so that we see whether the SR latch ever gets both inputs low.

4. **Drive devices on a shared tail** (variant drive). SET_B and CLEAR_B are precharged high and discharged through NMOS drive devices on DIP and DIN and an NMOS cross pair, all on one clocked tail, and they drive the NAND SR latch directly. The drive devices conduct fully while DIP and DIN are still high, so both nodes fall together within a few nanoseconds of the edge, before the first stage has built any difference, and the cross pair sits in weak inversion at 0.3 V with nothing left to separate. No corner gives a settled decision.
5. **Cross pair on the first stage** (variants cross_on_first_stage and cross_on_first_stage_keepers). The cross pair's sources sit on DIN and DIP, as in a StrongARM latch without its PMOS pair, so the latch turns on only as DIP and DIN fall and gets their difference in its sources. Its common mode still falls to about 0.45 V while the difference builds, where the lvt NMOS is deep in weak inversion, and the weak first-stage tail limits the charge that the winning side can pass. Long PMOS keepers across the pair (0.42 by 1.0 um) restore the loser, but give a decision only at tt (48.7 ns) and ff_hot (20.4 ns). In scratch runs of this topology with larger NAND devices, which are not in the tree, every decision at ±1 mV went the same way. We take that for the NAND's input load, which depends on the SR latch's state and which the NMOS latch sees directly here, since inverters in between (attempt 6) remove it.
6. **Isolated NMOS latch** (variants isolated, isolated_wired and isolated_wired_long). Inverters between SET_B and CLEAR_B and a NOR SR latch keep the state off the latch, the first-stage tail is stronger, and the keepers are 0.84 by 0.35 um with two fingers. With 3 fF of wiring this decides within 40 ns at all five corners, at 0.94 to 2.66 uA, and the loser's lowest level is 0.42 V, at sf_cold. We did not check that level against the inverters' switching threshold. With 6 fF on every net, closer to the 7.6 to 9.3 fF that the layout of commit 6614753 put on its critical nets, and the NOR's NMOS doubled, sf_cold takes 42.4 ns. Taking the keepers, precharge devices, clock inverter and the NOR's hold devices to L = 1 um (isolated_wired_long) meets the leakage target at 0.23 and 0.29 uA at fs_hot, but then ss and sf_cold give no decision within the half period.

| Variant | Figure | tt | ss | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| drive | delay (ns) | none | none | none | none | none |
| | energy (fJ), current (uA) | 68.5, 0.98 | 65.6, 0.94 | 125.0, 1.70 | 51.7, 0.78 | 113.5, 1.54 |
| cross_on_first_stage | delay (ns) | none | none | 35.09 | no trip point | none |
| | energy (fJ), current (uA) | 66.0, 0.94 | 53.0, 0.76 | 92.1, 1.25 | | 87.1, 1.19 |
| cross_on_first_stage_keepers | delay (ns) | 48.70 | none | 20.44 | none | none |
| | energy (fJ), current (uA) | 66.9, 0.96 | 53.2, 0.76 | 92.4, 1.26 | 49.4, 0.74 | 90.0, 1.22 |
| isolated | delay (ns) | 14.13 | 35.45 | 6.09 | 37.90 | 16.84 |
| | energy (fJ), current (uA) | 74.3, 1.06 | 67.7, 0.97 | 144.6, 1.97 | 62.2, 0.94 | 195.4, 2.66 |
| | leakage, CLK high and low (uA) | 0.005, 0.005 | below 0.001 | 0.59, 0.70 | below 0.001 | 1.23, 1.65 |
| isolated_wired | delay (ns) | 14.20 | 29.24 | 6.53 | 42.39 | 10.51 |
| | energy (fJ), current (uA) | 86.1, 1.23 | 79.3, 1.13 | 158.7, 2.16 | 72.7, 1.09 | 211.4, 2.88 |
| isolated_wired_long | delay (ns) | 26.82 | none | 11.41 | none | 17.19 |
| | energy (fJ), current (uA) | 99.3, 1.42 | 89.6, 1.28 | 144.5, 1.97 | 66.7, 1.00 | 155.6, 2.12 |
| | leakage, CLK high and low (uA) | below 0.001 | below 0.001 | 0.08, 0.10 | below 0.001 | 0.23, 0.29 |

| Variant | Offset mean, sigma at tt, 30 samples (mV) |
|---|---|
| drive | -0.70, 7.50 |
| cross_on_first_stage | -0.45, 5.38 |
| cross_on_first_stage_keepers | -0.38, 5.68 |
| isolated | -1.26, 3.55 |
| isolated_wired | -1.29, 3.40 |
| isolated_wired_long | -0.79, 3.78 |

"None" means that the later output did not settle within the half period, and "no trip point" that the decision was the same at both ends of the bench's ±40 mV search. The offset bench needs only the steady decision, so it gives a figure for every variant.

7. **Longer PMOS in the double tail** (`studies/comparator_sizing/long_pmos_variants.json`, run with the same `delay_study.py` command as attempt 3 and `offset_study.py` over seeds 1 to 30). Each single_ variant changes one group of the last layout's sizing, on the extracted layout. Only the SR latch's hold pull-ups could go long for free, and the cell keeps single_hold's. Every variant of this attempt has two drive fingers and two latch PMOS fingers, the sizing before section Drive and latch below.

| Variant | Change | Delay tt, ss, ff_hot, sf_cold, fs_hot (ns) | Energy tt, ss, ff_hot, sf_cold, fs_hot (fJ) | Current tt, ss, ff_hot, sf_cold, fs_hot (uA) | Sigma (mV) |
|---|---|---|---|---|---|
| single_hold | SR latch hold pull-ups 0.42 by 1.0 um, one finger | 18.92, 31.79, 10.88, 36.06, 19.41 | 234.0, 185.3, 421.2, 137.3, 526.5 | 3.34, 2.65, 5.73, 2.06, 7.16 | 3.56 |
| single_inverter | inverter pull-ups at L = 0.5 um | 19.15, 32.43, 11.25, 41.98, 23.32 | 234.2, 185.4, 452.4, 138.3, 582.9 | 3.35, 2.65, 6.15, 2.08, 7.93 | 3.46 |
| single_clock | clock inverter PMOS at L = 0.5 um, three fingers | 19.24, 32.62, 11.28, 38.29, 23.09 | 235.4, 186.3, 445.9, 141.3, 571.7 | 3.36, 2.66, 6.07, 2.13, 7.78 | 3.44 |
| single_precharge | precharge at L = 0.5 um, two fingers | 19.22, 31.93, 11.49, 35.32, 23.14 | 240.5, 188.4, 466.7, 138.4, 604.3 | 3.44, 2.69, 6.35, 2.08, 8.22 | 3.73 |
| single_latch_tail | latch tails at L = 0.5 um | 19.81, 33.82, 11.55, 50.16, 23.50 | 206.6, 164.2, 410.2, 125.7, 536.5 | 2.95, 2.35, 5.58, 1.89, 7.30 | 3.43 |
| hold_and_nand | single_hold with the NAND inputs at L = 0.5 um | 19.74, 33.39, 11.20, 40.38, 19.25 | 234.4, 185.9, 393.2, 137.7, 473.4 | 3.35, 2.66, 5.35, 2.07, 6.44 | not run |

The file's other variants stack these changes, with the inverter pull-ups at L = 0.5 or 1 um. Each of the seven gives no settled decision at sf_cold, at 4.63 to 5.69 uA at ff_hot and 5.41 to 7.04 uA at fs_hot, and we ran no offset for them. hold_and_nand would save another 0.38 uA at ff_hot but misses the delay row at sf_cold by 0.38 ns.

### What limits the current

The double tail spends its current in three places. The crowbar of its second stage flows from the latch tail through the latch PMOS into the drive devices until DIP and DIN have fallen, and it grows with the PMOS strength and with the drive that holds LP and LN against it, which the offset at fs_hot needs (section Drive and latch). Switching takes 6.9 uA at fs_hot against 4.4 uA at tt. The pair's channel charge, about 29.6 fC a side (section Kickback), comes from VIN each period. And every PMOS that must turn on fast at sf_cold leaks at ff_hot and fs_hot. By the plan's table (section Leakage at ff_hot), pfet_01v8_lvt at L = 0.35 um carries twice at sf_cold what it leaks at fs_hot, and at L = 1 um fifteen times, but the gate of a long device loads the node that drives it. In the double tail those nodes are the latch and the clock, and in attempt 7 three of the four lengthenings cost 2.2 to 14.1 ns at sf_cold, where that cell had 4 ns, while the fourth, on the precharge devices, raised the current instead.

The NMOS-only second stage removes the crowbar, and attempt 6 draws 0.94 to 1.06 uA at tt, ss and sf_cold against 2.06 to 3.34 uA for the double tail with two drive fingers and 2.40 to 4.45 uA for the present cell. In weak inversion an NMOS latch loses about n·kT/q of common mode, some 35 mV, for each e-fold of regeneration, so it must start from a larger difference than a CMOS latch and regenerates slowly once its common mode nears the lvt threshold. That is what sets ss and sf_cold. The inverters and the NOR latch that keep the SR latch's state off the NMOS latch add two PMOS pull-ups to the path at sf_cold, and the keepers that finish the regeneration at ss leak at fs_hot once the decision is made. With 3 fF of wiring the isolated latch is within 0.7 uA of the row at fs_hot and meets the delay row everywhere. It needs a layout that keeps SET_B and CLEAR_B near 3 fF, and keepers and a clock inverter whose leakage at fs_hot drops without slowing ss, before it can replace the double tail. The comparator_current row stays listed with the cell's 10.09 uA at fs_hot as its figure.

## Check of the offset measurement

The offset bench searches for the trip point by bisection, and that method is ours, so `tests/test_offset_bench.py` checks it against a known source. A source in series with the INP gate on the schematic at tt, with no mismatch, reads as follows, in a run of that test's bench outside pytest on this tree.

| Source in series with INP | offset_mv |
|---|---|
| +10 mV | -9.98 |
| -10 mV | +10.02 |
| none | +0.02 |

offset_mv is INP minus INN at the pins where UP flips, so a source that raises the gate reads negative. The search stops once its interval is under 0.04 mV wide and reads its middle, so each figure lies within 0.02 mV of the bisected trip point. With +60 mV in series the trip point lies outside the ±40 mV search range, and the bench prints no value and fails a measure of that name, so the run is void.
