<!-- copied by make signoff from build/signoff/ldo/spec/table.md, written by signoff run signoff/ldo.toml -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| every switch on, VOUT held 3 % low at 0.582 V | at least 1 | 1.1271 | mA | sf_cold | 1.1271 | 30.842 | met |
| every switch off with its gate at VIN, VOUT at 0.6 V; the lightest load that can still be regulated | at most 100 | 42.661 | uA | fs_hot | 7.4691e-05 | 42.661 | met (stretch) |
| loop running at 1 mA load, largest distance from 0.6 V in steady state | at most 3 |  | % |  |  |  | not measured |
| 10 MHz clock, 1 mA load, IIN minus IOUT averaged over whole CCLK periods | at most 10 |  | uA |  |  |  | not measured |
| 0.5 mA load, peak-to-peak in steady state | at most 20 |  | mV |  |  |  | not measured |
| input-referred offset at 0.6 V common mode, Monte Carlo sigma | at most 5 | 2.1736 | mV | tt, sigma of 30 samples | 2.1736 | 2.1736 | met |
| mean plus and minus three sigma, so that a systematic offset counts too | at least -15, at most 15 | 6.8346 | mV | tt, 3sigma of 30 samples | -6.207 | 6.8346 | met |
| first EN after reset, 0.5 mA load, to VOUT within 588 to 612 mV for good | at most 5 |  | us |  |  |  | not measured |
| macro_area | at most 50000 |  | um2 |  |  |  | not measured |
| load step 0.1 to 0.5 mA, depth below 0.6 V | no limit |  | mV |  |  |  | not measured (stretch) |
| 1 mA load | at least 99 |  | % |  |  |  | not measured (stretch) |
| 0.1 mA load, largest distance from 0.6 V in steady state | at most 3 |  | % |  |  |  | not measured (stretch) |
| EN low for 10 us and high again with the codes kept, 0.5 mA, to VOUT within 588 to 612 mV | at most 1 |  | us |  |  |  | not measured (stretch) |
| the regulator's need in the plan, section Comparator, for a decision settled within the 50 ns half period at every corner, before the rising CLK edge at which the quiver register, the engine and the capture flip-flops act on it | at most 40 | 35.347 | ns | ss | 13.425 | 35.347 | met |
| the plan's 2 uA budget for the comparator's supply current at 10 MHz, sections Comparator and Budgets | at most 2 | 10.093 | uA | fs_hot | 2.3963 | 10.093 | missed |
| the specification's offset row names no corner, so its 5 mV sigma over 30 samples holds at each of the five, where signoff would take samples at tt alone | at most 5 | 3.731 | mV | sf_cold, sigma of 30 samples | 1.8775 | 3.731 | met |
| one coarse segment over four medium segments, at VOUT = 0.6 V with every other gate at VIN, so that a carry or borrow never lowers the current (second review, case 3) | at least 0.9, at most 1.1 | 1.0017 |  | fs_hot | 1.0001 | 1.0017 | met |
| one medium segment over four fine segments, at VOUT = 0.6 V with every other gate at VIN, so that a carry or borrow never lowers the current (second review, case 3) | at least 0.9, at most 1.1 | 1.0044 |  | fs_hot | 1.0005 | 1.0044 | met |
| one fine segment over the quivering code 16, the 4 Wq segment alone, at VOUT = 0.6 V with every other gate at VIN, so that a carry or borrow never lowers the current (second review, case 3) | at least 0.9, at most 1.1 | 1.0115 |  | fs_hot | 1.0008 | 1.0115 | met |
| the proportional segment over the quivering code 4, the Wq segment alone, at VOUT = 0.6 V with every other gate at VIN, so that a carry or borrow never lowers the current (second review, case 3) | at least 0.9, at most 1.1 | 0.99999 |  | fs_hot | 0.99999 | 1 | met |
| the flip-flop's worse clock-to-Q at a fan-out of four plus its worse setup, within the 50 ns half period, so that the lvt logic runs at 10 MHz with half a period to spare at every corner (the plan, section Own lvt logic; review of plan version 4, finding 1) | at most 50 | 319 | ns | sf_cold | 13.713 | 319 | missed |
| the flip-flop's VPWR leakage in its worst static state, so that the always-on flip-flops fit the quiescent budget without shorter PMOS (the plan, section Own lvt logic; review of plan version 4, finding 1) | at most 15 | 8.4305 | nA | ff_hot | 8.4305 | 8.4305 | met |
